v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines: vbn from the 100 nA reference, vbp from a PMOS diode that vbn feeds} -480 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -460 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -460 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -460 -240 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -460 -210 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -460 -180 0 0 {name=p5 lab=vbp}

T {Reference diode and filter} -290 -300 0 0 0.4 0.4 {}
B 4 -310 -310 200 180 {fill=false}
N -260 -160 -140 -160 {lab=ibias}
N -140 -160 -20 -160 {lab=ibias}
N -140 -90 -140 -160 {lab=ibias}
N -180 -60 -200 -60 {lab=ibias}
N -200 -60 -200 -120 {lab=ibias}
N -200 -120 -140 -120 {lab=ibias}
N -140 -60 -140 -30 {lab=vss}
N -140 -30 -140 100 {lab=vss}
N -20 -160 -20 -130 {lab=ibias}
N -40 -100 -60 -100 {lab=vss}
N -20 -70 -20 -40 {lab=vbn}
N -20 -40 -20 -20 {lab=vbn}
N -20 -40 120 -40 {lab=vbn}
N -20 40 -20 100 {lab=vss}
N -260 100 -20 100 {lab=vss}
C {devices/lab_pin.sym} -260 -160 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 -60 0 0 {name=M0 L=4 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {diode, ten n-units
at 10 nA each} -130 -33 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -20 -100 0 0 {name=R0
W=0.35
L=50
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {RC filter with C0} -5 -73 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 10 0 0 {name=C0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF, holds vbn} -5 42 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -260 100 0 0 {name=l4 sig_type=std_logic lab=vss}

T {PMOS bias line} 260 -300 0 0 0.4 0.4 {}
B 4 240 -310 860 180 {fill=false}
N 260 -200 680 -200 {lab=vin}
N 420 -150 420 -200 {lab=vin}
N 420 -120 420 -150 {lab=vin}
N 380 -120 360 -120 {lab=vbp}
N 360 -120 360 -60 {lab=vbp}
N 360 -60 420 -60 {lab=vbp}
N 420 -90 420 10 {lab=vbp}
N 420 -30 760 -30 {lab=vbp}
N 680 -140 680 -200 {lab=vin}
N 680 -80 680 -30 {lab=vbp}
N 380 40 340 40 {lab=vbn}
N 420 40 420 70 {lab=vss}
N 420 70 420 140 {lab=vss}
N 260 140 420 140 {lab=vss}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l5 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -120 0 0 {name=M2 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {diode, two p-units
at 10 nA each} 430 -93 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -110 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {keeps vbp
riding on vin} 695 -78 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 40 0 0 {name=M1 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 40 0 0 {name=l7 sig_type=std_logic lab=vbn}
T {two n-units, 20 nA
into the PMOS diode} 430 67 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 140 0 0 {name=l8 sig_type=std_logic lab=vss}
