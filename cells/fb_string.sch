v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five dividers from vout, one for each threshold, each of 100 units of 22 um of res_xhigh_po} -400 -330 0 0 0.5 0.5 {}
T {No piece is shorter than 1000 um: the kit model of res_xhigh_po turns negative at about 7 V per um of piece,} -400 -270 0 0 0.3 0.3 {}
T {and a short piece between close taps let ngspice settle on a false solution of hundreds of volts.} -400 -240 0 0 0.3 0.3 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -210 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -70 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 -40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -10 0 0 {name=p3 lab=tap_skip}
C {devices/opin.sym} -400 20 0 0 {name=p4 lab=tap_osc}
C {devices/opin.sym} -400 50 0 0 {name=p5 lab=tap_sag}
C {devices/opin.sym} -400 80 0 0 {name=p6 lab=tap_lin}
C {devices/opin.sym} -400 110 0 0 {name=p7 lab=tap_boost}
T {ALL} -60 -100 0 0 0.35 0.35 {}
B 4 -80 -110 440 2390 {fill=false}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=Rskip_bot
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {49 units: skip at 0.4 x 100 / 49 = 0.816 V} 120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 150 0 0 {name=Rskip_top
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 180 0 1 {name=l5 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=vss}
T {51 units; the divider draws 50 nA at 0.8 V} 120 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 300 0 0 {name=Rosc_bot
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l7 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} 0 330 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {50 units: set point 0.800 V} 120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 450 0 0 {name=Rosc_top
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 480 0 1 {name=l11 sig_type=std_logic lab=tap_osc}
C {devices/lab_pin.sym} -20 450 0 0 {name=l12 sig_type=std_logic lab=vss}
T {50 units} 120 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 600 0 0 {name=Rsag_bot
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l13 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 0 630 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 sig_type=std_logic lab=vss}
T {51 units: sag at 0.784 V} 120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 750 0 0 {name=Rsag_top
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 720 0 1 {name=l16 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 780 0 1 {name=l17 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} -20 750 0 0 {name=l18 sig_type=std_logic lab=vss}
T {49 units} 120 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 900 0 0 {name=Rlin_bot
W=0.35
L=1144
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l19 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 0 930 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l21 sig_type=std_logic lab=vss}
T {52 units: linear set point 0.769 V} 120 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1050 0 0 {name=Rlin_top
W=0.35
L=1056
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1020 0 1 {name=l22 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 1080 0 1 {name=l23 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l24 sig_type=std_logic lab=vss}
T {48 units} 120 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=Rboost_bot
W=0.35
L=1188
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l25 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {54 units: tail boost at 0.741 V} 120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1350 0 0 {name=Rboost_top
W=0.35
L=1012
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1320 0 1 {name=l28 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l29 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l30 sig_type=std_logic lab=vss}
T {46 units} 120 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=Cskip_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l31 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l32 sig_type=std_logic lab=tap_skip}
T {speed-up, about 0.5 pF: the skip comparator sees a step at once} 120 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1650 0 0 {name=Cskip_bot model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1620 0 1 {name=l33 sig_type=std_logic lab=tap_skip}
C {devices/lab_pin.sym} 0 1680 0 1 {name=l34 sig_type=std_logic lab=vss}
T {with the tap loads, in the divider's ratio, so the step is not overshot} 120 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=Csag_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l35 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l36 sig_type=std_logic lab=tap_sag}
T {speed-up for the sag comparator} 120 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1950 0 0 {name=Csag_bot model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l37 sig_type=std_logic lab=tap_sag}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l38 sig_type=std_logic lab=vss}
T {in the divider's ratio with the tap loads} 120 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=Cboost_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l39 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l40 sig_type=std_logic lab=tap_boost}
T {speed-up for the tail-boost comparator} 120 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=Cboost_bot model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l41 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l42 sig_type=std_logic lab=vss}
T {in the divider's ratio with the tap loads} 120 2230 0 0 0.2 0.2 {}
