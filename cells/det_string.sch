v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {400 units of 82.5 kOhm from vin, taps counted from vss} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=tap_on}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=tap_hi}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1
W=0.35
L=626
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {56 units of 11.18 um, ratio taps at 0.140} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 0 0 0 {name=R2
W=0.35
L=463
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {41.4 units, enable tap at 0.2435} 480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 0 0 0 {name=R3
W=0.35
L=3383
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {302.6 units, 100 nA at 3.3 V} 900 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=tap_on}
T {speed-up caps in inverse ratio, 1.0 pF for 302 units} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l12 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l13 sig_type=std_logic lab=tap_hi}
T {7.2 pF for 42 units} 1740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l14 sig_type=std_logic lab=tap_hi}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l15 sig_type=std_logic lab=vss}
T {5.4 pF for 56 units} 2160 -60 0 0 0.25 0.25 {}
