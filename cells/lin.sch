v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear branch: 5T OTA, native follower, sag boost and pass-current flag} -400 -330 0 0 0.5 0.5 {}
T {Drawn by scripts/schematic.tcl from the description beside it} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -130 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -70 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -10 0 0 {name=p5 lab=tap_lin}
C {devices/ipin.sym} -400 20 0 0 {name=p6 lab=tap_boost}
C {devices/ipin.sym} -400 50 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 110 0 0 {name=p9 lab=lin_dis}
C {devices/opin.sym} -400 140 0 0 {name=p10 lab=lin_flag}
T {ALL} -60 -160 0 0 0.35 0.35 {}
B 4 -80 -170 440 6080 {fill=false}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MT L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vin}
T {three p-units, 30 nA tail} 120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 90 0 0 {name=MA L=1 W=5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 90 0 0 {name=l6 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=vin}
T {3 of 10 diode units, adaptive tail} 120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=MBM L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vin}
T {boost mirror, 1:1} 120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 390 0 0 {name=MEN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} -20 390 0 0 {name=l14 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=vin}
T {enable switch, cuts every tail source} 120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 540 0 0 {name=M1 L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 540 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 540 0 1 {name=l20 sig_type=std_logic lab=cs}
T {input pair 1:3, area for offset, body tied for headroom} 120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 690 0 0 {name=M2A L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 690 0 0 {name=l22 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 20 660 0 1 {name=l23 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 690 0 1 {name=l24 sig_type=std_logic lab=cs}
T {input pair, three copies} 120 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=M2B L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 20 810 0 1 {name=l27 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 840 0 1 {name=l28 sig_type=std_logic lab=cs}
T {input pair} 120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 990 0 0 {name=M2C L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 990 0 0 {name=l30 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 20 960 0 1 {name=l31 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 990 0 1 {name=l32 sig_type=std_logic lab=cs}
T {input pair} 120 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1140 0 0 {name=M3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l35 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {native mirror on vout, headroom at 1.8 V, long L for hot} 120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1290 0 0 {name=M4 L=8 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l37 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 1290 0 0 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l39 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1:3 mirror, fast pull-down, clamps the gate at vout} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1440 0 0 {name=MS L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l41 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l42 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l43 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {opens the mirror return while off, no vout leak} 120 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1590 0 0 {name=MP L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 1590 0 0 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pass, 10 uA at 1.21 V gate in ss cold} 120 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1740 0 0 {name=MR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l49 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1:20 replica} 120 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1890 0 0 {name=MD L=1 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l53 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 1890 0 0 {name=l54 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l56 sig_type=std_logic lab=vin}
T {replica diode, ten units, low Vsg} 120 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2040 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l57 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l58 sig_type=std_logic lab=vss}
T {7.2 pF, dominant pole at the gate} 120 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2190 0 0 {name=MOG L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 2190 0 0 {name=l60 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l62 sig_type=std_logic lab=vss}
T {off, gate to vss} 120 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2340 0 0 {name=MEP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l63 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l64 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l65 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l66 sig_type=std_logic lab=vin}
T {enable inverter} 120 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2490 0 0 {name=MEI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l67 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} -20 2490 0 0 {name=l68 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l70 sig_type=std_logic lab=vss}
T {enable inverter} 120 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2640 0 0 {name=MCT L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l71 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l74 sig_type=std_logic lab=vss}
T {two n-units, comparator tail, alive before vbp at start-up} 120 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 2790 0 0 {name=MC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l75 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} -20 2790 0 0 {name=l76 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 2820 0 1 {name=l77 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l78 sig_type=std_logic lab=vss}
T {native pair, works at 0.4 V inputs} 120 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 2940 0 0 {name=MC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l79 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -20 2940 0 0 {name=l80 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l81 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} 20 2940 0 1 {name=l82 sig_type=std_logic lab=vss}
T {native pair} 120 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3090 0 0 {name=MC3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l83 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} -20 3090 0 0 {name=l84 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l85 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l86 sig_type=std_logic lab=vin}
T {comparator mirror} 120 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3240 0 0 {name=MC4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l87 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -20 3240 0 0 {name=l88 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 20 3210 0 1 {name=l89 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 3240 0 1 {name=l90 sig_type=std_logic lab=vin}
T {comparator mirror, bout high in a sag} 120 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3390 0 0 {name=MV1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l91 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} -20 3390 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l93 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l94 sig_type=std_logic lab=vin}
T {one p-unit load} 120 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3540 0 0 {name=MV2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3510 0 1 {name=l95 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} -20 3540 0 0 {name=l96 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3540 0 1 {name=l98 sig_type=std_logic lab=vss}
T {gain stage, trips near 0.7 V so bout swings little} 120 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3690 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l99 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} -20 3690 0 0 {name=l100 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 20 3660 0 1 {name=l101 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 3690 0 1 {name=l102 sig_type=std_logic lab=vin}
T {nor with lin_dis} 120 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3840 0 0 {name=MV4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l103 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l104 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l105 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l106 sig_type=std_logic lab=vin}
T {nor with lin_dis} 120 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3990 0 0 {name=MV5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l107 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} -20 3990 0 0 {name=l108 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 20 4020 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l110 sig_type=std_logic lab=vss}
T {nor with lin_dis} 120 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4140 0 0 {name=MV6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4110 0 1 {name=l111 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} -20 4140 0 0 {name=l112 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4140 0 1 {name=l114 sig_type=std_logic lab=vss}
T {nor with lin_dis} 120 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4290 0 0 {name=MBN L=4 W=1 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4260 0 1 {name=l115 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 4290 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 4320 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4290 0 1 {name=l118 sig_type=std_logic lab=vss}
T {27 n-units, tenfold tail in a sag} 120 4270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4440 0 0 {name=MBS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4410 0 1 {name=l119 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} -20 4440 0 0 {name=l120 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l121 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 4440 0 1 {name=l122 sig_type=std_logic lab=vss}
T {boost switch} 120 4420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4590 0 0 {name=MBD L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4620 0 1 {name=l123 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} -20 4590 0 0 {name=l124 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 20 4560 0 1 {name=l125 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l126 sig_type=std_logic lab=vin}
T {boost diode, local node so it slews fast} 120 4570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4740 0 0 {name=MF L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l127 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} -20 4740 0 0 {name=l128 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 20 4710 0 1 {name=l129 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 4740 0 1 {name=l130 sig_type=std_logic lab=vin}
T {one diode unit, pass/200} 120 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4890 0 0 {name=MFS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4860 0 1 {name=l131 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} -20 4890 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 4920 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 4890 0 1 {name=l134 sig_type=std_logic lab=vss}
T {one n-unit, trips at 2 uA pass} 120 4870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5040 0 0 {name=MFO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5010 0 1 {name=l135 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} -20 5040 0 0 {name=l136 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 20 5070 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5040 0 1 {name=l138 sig_type=std_logic lab=vss}
T {off, flag low} 120 5020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5190 0 0 {name=MI1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5220 0 1 {name=l139 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -20 5190 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 5160 0 1 {name=l141 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 5190 0 1 {name=l142 sig_type=std_logic lab=vin}
T {starved inverter, p-unit} 120 5170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5340 0 0 {name=MI2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 1 {name=l143 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} -20 5340 0 0 {name=l144 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 20 5310 0 1 {name=l145 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 5340 0 1 {name=l146 sig_type=std_logic lab=vin}
T {starved inverter} 120 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5490 0 0 {name=MI3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5460 0 1 {name=l147 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} -20 5490 0 0 {name=l148 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 20 5520 0 1 {name=l149 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 5490 0 1 {name=l150 sig_type=std_logic lab=vss}
T {starved inverter} 120 5470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5640 0 0 {name=MI4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5610 0 1 {name=l151 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 5640 0 0 {name=l152 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 5670 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5640 0 1 {name=l154 sig_type=std_logic lab=vss}
T {starved inverter, n-unit} 120 5620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5790 0 0 {name=MI5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5820 0 1 {name=l155 sig_type=std_logic lab=lin_flag}
C {devices/lab_pin.sym} -20 5790 0 0 {name=l156 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 20 5760 0 1 {name=l157 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 5790 0 1 {name=l158 sig_type=std_logic lab=vin}
T {output inverter} 120 5770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5940 0 0 {name=MI6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5910 0 1 {name=l159 sig_type=std_logic lab=lin_flag}
C {devices/lab_pin.sym} -20 5940 0 0 {name=l160 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5940 0 1 {name=l162 sig_type=std_logic lab=vss}
T {output inverter} 120 5920 0 0 0.2 0.2 {}
