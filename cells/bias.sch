v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines: vbn from the 100 nA reference, vbp from a PMOS diode that vbn feeds} -400 -330 0 0 0.5 0.5 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -130 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -70 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -10 0 0 {name=p5 lab=vbp}
T {ALL} -60 -160 0 0 0.35 0.35 {}
B 4 -80 -170 440 830 {fill=false}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M0 L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode, ten n-units at 10 nA each} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 90 0 0 {name=R0
W=0.35
L=50
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 60 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 120 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 90 0 0 {name=l7 sig_type=std_logic lab=vss}
T {with C0, filters kicks off vbn} 120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 270 0 1 {name=l9 sig_type=std_logic lab=vss}
T {0.2 pF, holds vbn} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 390 0 0 {name=M1 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 390 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 sig_type=std_logic lab=vss}
T {two n-units, 20 nA into the PMOS diode} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 540 0 0 {name=M2 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 540 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l16 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 540 0 1 {name=l17 sig_type=std_logic lab=vin}
T {diode, two p-units at 10 nA each} 120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 690 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 660 0 1 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 720 0 1 {name=l19 sig_type=std_logic lab=vbp}
T {keeps vbp riding on vin} 120 670 0 0 0.2 0.2 {}
