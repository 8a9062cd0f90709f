v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output decoupling, MIM stacked over thin-oxide MOS} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=84 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
T {84 plates of 1.8 pF} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M1 L=10 W=10 nf=1 mult=540 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {inverted at 0.8 V, about 400 pF under the MIM} 480 -60 0 0 0.25 0.25 {}
