v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output decoupling, MIM stacked over thin-oxide MOS} -340 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -320 -180 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -320 -150 0 0 {name=p2 lab=vss}

T {Decoupling on vout} -60 -190 0 0 0.4 0.4 {}
B 4 -80 -200 520 140 {fill=false}
N -20 -80 100 -80 {lab=vout}
N 100 -80 240 -80 {lab=vout}
N 100 -30 100 -80 {lab=vout}
N 240 -80 240 0 {lab=vout}
N 240 0 280 0 {lab=vout}
N -20 80 100 80 {lab=vss}
N 100 80 320 80 {lab=vss}
N 100 30 100 80 {lab=vss}
N 320 -30 320 0 {lab=vss}
N 320 0 320 30 {lab=vss}
N 320 30 320 80 {lab=vss}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=84 spiceprefix=X}
T {84 plates of 1.8 pF} 115 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=10 W=10 nf=1 mult=540 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverted at 0.8 V, about
400 pF under the MIM} 330 27 0 0 0.2 0.2 {}
