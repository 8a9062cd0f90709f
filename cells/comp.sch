v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with built-in hysteresis} -400 -330 0 0 0.5 0.5 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -130 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -70 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -10 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 20 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 50 0 0 {name=p7 lab=out}
T {ALL} -60 -160 0 0 0.35 0.35 {}
B 4 -80 -170 440 2480 {fill=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vin}
T {three p-units, 30 nA for a 2 us decision} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 90 0 0 {name=M2 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=tail}
T {80 um2 against offset, wide for headroom at 1.55 V} 120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=M3 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=tail}
T {80 um2 against offset, wide for headroom at 1.55 V} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 390 0 0 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 390 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode, 32 um2 against offset} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 540 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 540 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 540 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror output} 120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 690 0 0 {name=M6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 690 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 720 0 1 {name=l23 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 20 690 0 1 {name=l24 sig_type=std_logic lab=vss}
T {a quarter more sink while low sets the hysteresis} 120 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 840 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l25 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 870 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hysteresis switch} 120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 990 0 0 {name=M8 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 990 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 960 0 1 {name=l31 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 990 0 1 {name=l32 sig_type=std_logic lab=vin}
T {second stage, two p-units} 120 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1140 0 0 {name=M9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gain stage} 120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1290 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l37 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 1290 0 0 {name=l38 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l40 sig_type=std_logic lab=vss}
T {current-starved output inverter} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l41 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l42 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l43 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l44 sig_type=std_logic lab=vin}
T {as the device beside it} 120 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1590 0 0 {name=M12 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 1590 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l48 sig_type=std_logic lab=vss}
T {20 nA pull-down limit} 120 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1740 0 0 {name=M13 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l49 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l51 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l52 sig_type=std_logic lab=vin}
T {20 nA pull-up limit} 120 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1890 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l53 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -20 1890 0 0 {name=l54 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l56 sig_type=std_logic lab=vss}
T {buffer for the pins} 120 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2040 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l57 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l58 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l59 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l60 sig_type=std_logic lab=vin}
T {as the device beside it} 120 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2190 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2190 0 0 {name=l62 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as the device beside it} 120 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2340 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l66 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l68 sig_type=std_logic lab=vin}
T {as the device beside it} 120 2320 0 0 0.2 0.2 {}
