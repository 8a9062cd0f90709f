v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five dividers from vout, one for each threshold, each of 100 units of 22 um of res_xhigh_po} -400 -290 0 0 0.4 0.4 {}
T {No piece is shorter than 1000 um: the kit model of res_xhigh_po turns negative at about 7 V per um of piece,} -400 -260 0 0 0.4 0.4 {}
T {and a short piece between close taps let ngspice settle on a false solution of hundreds of volts.} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=tap_skip}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=tap_osc}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=tap_sag}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=tap_lin}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=tap_boost}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=Rskip_bot
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {49 units: skip at 0.4 x 100 / 49 = 0.816 V} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 0 0 0 {name=Rskip_top
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {51 units; the divider draws 50 nA at 0.8 V} 480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 0 0 0 {name=Rosc_bot
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {50 units: set point 0.800 V} 900 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 0 0 0 {name=Rosc_top
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l11 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {50 units} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 0 0 0 {name=Rsag_bot
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l13 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {51 units: sag at 0.784 V} 1740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 0 0 0 {name=Rsag_top
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l16 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l17 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {49 units} 2160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 200 0 0 {name=Rlin_bot
W=0.35
L=1144
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l19 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 0 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=vss}
T {52 units: linear set point 0.769 V} 60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 200 0 0 {name=Rlin_top
W=0.35
L=1056
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l22 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 400 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {48 units} 480 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 200 0 0 {name=Rboost_bot
W=0.35
L=1188
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 170 0 1 {name=l25 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 840 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {54 units: tail boost at 0.741 V} 900 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 200 0 0 {name=Rboost_top
W=0.35
L=1012
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l28 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l29 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {46 units} 1320 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 200 0 0 {name=Cskip_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l31 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l32 sig_type=std_logic lab=tap_skip}
T {speed-up, about 0.5 pF: the skip comparator sees a step at once} 1740 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=Cskip_bot model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l33 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l34 sig_type=std_logic lab=vss}
T {with the tap loads, in the divider's ratio, so the step is not overshot} 2160 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Csag_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l35 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 430 0 1 {name=l36 sig_type=std_logic lab=tap_sag}
T {speed-up for the sag comparator} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=Csag_bot model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 420 430 0 1 {name=l38 sig_type=std_logic lab=vss}
T {in the divider's ratio with the tap loads} 480 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=Cboost_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 840 430 0 1 {name=l40 sig_type=std_logic lab=tap_boost}
T {speed-up for the tail-boost comparator} 900 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=Cboost_bot model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l41 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l42 sig_type=std_logic lab=vss}
T {in the divider's ratio with the tap loads} 1320 340 0 0 0.25 0.25 {}
