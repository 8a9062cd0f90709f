v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output decoupling, MIM stacked over thin-oxide MOS} -400 -330 0 0 0.5 0.5 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -130 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
T {ALL} -60 -160 0 0 0.35 0.35 {}
B 4 -80 -170 440 230 {fill=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=84 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {84 plates of 1.8 pF} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=M1 L=10 W=10 nf=1 mult=540 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 90 0 0 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=vss}
T {inverted at 0.8 V, about 400 pF under the MIM} 120 70 0 0 0.2 0.2 {}
