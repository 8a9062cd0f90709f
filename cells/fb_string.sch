v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five dividers from vout, one for each threshold, each of 100 units of 22 um of res_xhigh_po} -520 -560 0 0 0.5 0.5 {}
T {Every piece is kept at 1000 um or longer. The kit model of res_xhigh_po turns negative at about 7 V per um of piece,
and a short piece between close taps let ngspice settle on a false solution of hundreds of volts.} -520 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -500 -240 0 0 {name=p3 lab=tap_skip}
C {devices/opin.sym} -500 -210 0 0 {name=p4 lab=tap_osc}
C {devices/opin.sym} -500 -180 0 0 {name=p5 lab=tap_sag}
C {devices/opin.sym} -500 -150 0 0 {name=p6 lab=tap_lin}
C {devices/opin.sym} -500 -120 0 0 {name=p7 lab=tap_boost}

N -240 -180 2140 -180 {lab=vout}
N -240 180 2140 180 {lab=vss}
C {devices/lab_pin.sym} -240 -180 0 0 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} -240 180 0 0 {name=l2 sig_type=std_logic lab=vss}

T {tap_skip} -80 -300 0 0 0.4 0.4 {}
B 4 -100 -310 440 240 {fill=false}
N 0 -110 0 -180 {lab=vout}
N 0 -50 0 0 {lab=tap_skip}
N 0 0 0 50 {lab=tap_skip}
N 0 0 340 0 {lab=tap_skip}
N 0 110 0 180 {lab=vss}
N -20 -80 -60 -80 {lab=vss}
N -60 -80 -60 80 {lab=vss}
N -20 80 -60 80 {lab=vss}
N -60 80 -60 180 {lab=vss}
N 220 -110 220 -180 {lab=vout}
N 220 -50 220 0 {lab=tap_skip}
N 220 50 220 0 {lab=tap_skip}
N 220 110 220 180 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -80 0 0 {name=Rskip_top
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
T {51 units, the divider
draws 50 nA at 0.8 V} 15 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 80 0 0 {name=Rskip_bot
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
T {49 units, skip at
0.4 x 100 / 49 = 0.816 V} 15 107 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -80 0 0 {name=Cskip_top model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {lead, about 1.2 pF, so a fast
rise reaches the tap at about 0.65
of its size (0.49 at DC)} 235 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 80 0 0 {name=Cskip_bot model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {about 0.5 pF} 235 112 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 0 0 1 {name=l3 sig_type=std_logic lab=tap_skip}

T {tap_osc} 500 -300 0 0 0.4 0.4 {}
B 4 480 -310 820 240 {fill=false}
N 580 -110 580 -180 {lab=vout}
N 580 -50 580 0 {lab=tap_osc}
N 580 0 580 50 {lab=tap_osc}
N 580 0 740 0 {lab=tap_osc}
N 580 110 580 180 {lab=vss}
N 560 -80 520 -80 {lab=vss}
N 520 -80 520 80 {lab=vss}
N 560 80 520 80 {lab=vss}
N 520 80 520 180 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 580 -80 0 0 {name=Rosc_top
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
T {50 units} 595 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 580 80 0 0 {name=Rosc_bot
W=0.35
L=1100
model=res_xhigh_po
spiceprefix=X
mult=1}
T {50 units, set point
0.800 V} 595 107 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 0 0 1 {name=l4 sig_type=std_logic lab=tap_osc}

T {tap_sag} 880 -300 0 0 0.4 0.4 {}
B 4 860 -310 1400 240 {fill=false}
N 960 -110 960 -180 {lab=vout}
N 960 -50 960 0 {lab=tap_sag}
N 960 0 960 50 {lab=tap_sag}
N 960 0 1300 0 {lab=tap_sag}
N 960 110 960 180 {lab=vss}
N 940 -80 900 -80 {lab=vss}
N 900 -80 900 80 {lab=vss}
N 940 80 900 80 {lab=vss}
N 900 80 900 180 {lab=vss}
N 1180 -110 1180 -180 {lab=vout}
N 1180 -50 1180 0 {lab=tap_sag}
N 1180 50 1180 0 {lab=tap_sag}
N 1180 110 1180 180 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 960 -80 0 0 {name=Rsag_top
W=0.35
L=1078
model=res_xhigh_po
spiceprefix=X
mult=1}
T {49 units} 975 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 80 0 0 {name=Rsag_bot
W=0.35
L=1122
model=res_xhigh_po
spiceprefix=X
mult=1}
T {51 units, sag
at 0.784 V} 975 107 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -80 0 0 {name=Csag_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {speed-up for the
sag comparator} 1195 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 80 0 0 {name=Csag_bot model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {in the divider's ratio
with the tap loads} 1195 112 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l5 sig_type=std_logic lab=tap_sag}

T {tap_lin} 1460 -300 0 0 0.4 0.4 {}
B 4 1440 -310 1780 240 {fill=false}
N 1540 -110 1540 -180 {lab=vout}
N 1540 -50 1540 0 {lab=tap_lin}
N 1540 0 1540 50 {lab=tap_lin}
N 1540 0 1700 0 {lab=tap_lin}
N 1540 110 1540 180 {lab=vss}
N 1520 -80 1480 -80 {lab=vss}
N 1480 -80 1480 80 {lab=vss}
N 1520 80 1480 80 {lab=vss}
N 1480 80 1480 180 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1540 -80 0 0 {name=Rlin_top
W=0.35
L=1056
model=res_xhigh_po
spiceprefix=X
mult=1}
T {48 units} 1555 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1540 80 0 0 {name=Rlin_bot
W=0.35
L=1144
model=res_xhigh_po
spiceprefix=X
mult=1}
T {52 units, linear
set point 0.769 V} 1555 107 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l6 sig_type=std_logic lab=tap_lin}

T {tap_boost} 1840 -300 0 0 0.4 0.4 {}
B 4 1820 -310 2380 240 {fill=false}
N 1920 -110 1920 -180 {lab=vout}
N 1920 -50 1920 0 {lab=tap_boost}
N 1920 0 1920 50 {lab=tap_boost}
N 1920 0 2260 0 {lab=tap_boost}
N 1920 110 1920 180 {lab=vss}
N 1900 -80 1860 -80 {lab=vss}
N 1860 -80 1860 80 {lab=vss}
N 1900 80 1860 80 {lab=vss}
N 1860 80 1860 180 {lab=vss}
N 2140 -110 2140 -180 {lab=vout}
N 2140 -50 2140 0 {lab=tap_boost}
N 2140 50 2140 0 {lab=tap_boost}
N 2140 110 2140 180 {lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 -80 0 0 {name=Rboost_top
W=0.35
L=1012
model=res_xhigh_po
spiceprefix=X
mult=1}
T {46 units} 1935 -53 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 80 0 0 {name=Rboost_bot
W=0.35
L=1188
model=res_xhigh_po
spiceprefix=X
mult=1}
T {54 units, tail boost
at 0.741 V} 1935 107 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -80 0 0 {name=Cboost_top model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {speed-up for the
tail-boost comparator} 2155 -48 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 80 0 0 {name=Cboost_bot model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {in the divider's ratio
with the tap loads} 2155 112 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l7 sig_type=std_logic lab=tap_boost}
