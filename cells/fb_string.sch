v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 units of 160 kOhm from vout, taps counted from vss} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=tap_skip}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=tap_osc}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=tap_sag}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=tap_lin}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=tap_boost}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1
W=0.35
L=1056
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {48 units of 22 um, 50 nA at 0.8 V} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 0 0 0 {name=R2
W=0.35
L=44
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 units, skip at 0.833 V} 480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 0 0 0 {name=R3
W=0.35
L=22
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {1 unit, set point 0.800 V} 900 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 0 0 0 {name=R4
W=0.35
L=22
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l10 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 unit, sag at 0.784 V} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 0 0 0 {name=R5
W=0.35
L=44
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l13 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l14 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {2 units, linear at 0.769 V} 1740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 0 0 0 {name=R6
W=0.35
L=1012
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l16 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {46 units, boost at 0.741 V} 2160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 230 0 1 {name=l20 sig_type=std_logic lab=tap_boost}
T {speed-up, about 1.5 pF} 60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 420 230 0 1 {name=l22 sig_type=std_logic lab=vss}
T {about 0.8 pF, plus the tap loads} 480 140 0 0 0.25 0.25 {}
