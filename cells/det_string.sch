v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 units of 82.5 kOhm from vin, taps counted from vss} -440 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -420 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -420 -370 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -420 -340 0 0 {name=p3 lab=tap_on}
C {devices/opin.sym} -420 -310 0 0 {name=p4 lab=tap_hi}

T {Resistor string} -200 -400 0 0 0.4 0.4 {}
B 4 -220 -410 200 290 {fill=false}
N -140 -300 0 -300 {lab=vin}
N 0 -300 300 -300 {lab=vin}
N 0 -230 0 -300 {lab=vin}
N -20 -200 -40 -200 {lab=vss}
N 0 -170 0 -110 {lab=tap_on}
N 0 -110 0 -50 {lab=tap_on}
N 0 -110 540 -110 {lab=tap_on}
N -20 -20 -40 -20 {lab=vss}
N 0 10 0 70 {lab=tap_hi}
N 0 70 0 130 {lab=tap_hi}
N 0 70 540 70 {lab=tap_hi}
N -20 160 -40 160 {lab=vss}
N 0 190 0 250 {lab=vss}
N -140 250 0 250 {lab=vss}
N 0 250 300 250 {lab=vss}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l1 sig_type=std_logic lab=vin}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=R3
W=0.35
L=3383
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l2 sig_type=std_logic lab=vss}
T {302.6 units,
100 nA at 3.3 V} 15 -173 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -20 0 0 {name=R2
W=0.35
L=463
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l3 sig_type=std_logic lab=vss}
T {41.4 units,
enable tap at 0.2435} 15 7 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 160 0 0 {name=R1
W=0.35
L=626
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -40 160 0 0 {name=l4 sig_type=std_logic lab=vss}
T {56 units of 11.18 um,
ratio taps at 0.140} 15 187 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -140 250 0 0 {name=l5 sig_type=std_logic lab=vss}

T {Speed-up capacitors} 230 -400 0 0 0.4 0.4 {}
T {in inverse ratio to the units} 230 -360 0 0 0.25 0.25 {}
B 4 220 -410 460 290 {fill=false}
N 300 -230 300 -300 {lab=vin}
N 300 -170 300 -110 {lab=tap_on}
N 300 -50 300 -110 {lab=tap_on}
N 300 10 300 70 {lab=tap_hi}
N 300 130 300 70 {lab=tap_hi}
N 300 190 300 250 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
T {1.0 pF for 302 units} 315 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -20 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
T {7.2 pF for 42 units} 315 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {5.4 pF for 56 units} 315 192 0 0 0.2 0.2 {}

C {devices/lab_pin.sym} 540 -110 0 1 {name=l6 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 540 70 0 1 {name=l7 sig_type=std_logic lab=tap_hi}
