v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 units of 82.5 kOhm from vin, taps counted from vss} -400 -330 0 0 0.5 0.5 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -130 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -70 0 0 {name=p3 lab=tap_on}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=tap_hi}
T {ALL} -60 -160 0 0 0.35 0.35 {}
B 4 -80 -170 440 830 {fill=false}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -60 0 0 {name=R1
W=0.35
L=626
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l1 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
T {56 units of 11.18 um, ratio taps at 0.140} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 90 0 0 {name=R2
W=0.35
L=463
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 60 0 1 {name=l4 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 sig_type=std_logic lab=vss}
T {41.4 units, enable tap at 0.2435} 120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 240 0 0 {name=R3
W=0.35
L=3383
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 270 0 1 {name=l8 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} -20 240 0 0 {name=l9 sig_type=std_logic lab=vss}
T {302.6 units, 100 nA at 3.3 V} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 390 0 0 {name=C3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 360 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 0 420 0 1 {name=l11 sig_type=std_logic lab=tap_on}
T {speed-up caps in inverse ratio, 1.0 pF for 302 units} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 540 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 1 {name=l12 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 0 570 0 1 {name=l13 sig_type=std_logic lab=tap_hi}
T {7.2 pF for 42 units} 120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 690 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 660 0 1 {name=l14 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 0 720 0 1 {name=l15 sig_type=std_logic lab=vss}
T {5.4 pF for 56 units} 120 670 0 0 0.2 0.2 {}
