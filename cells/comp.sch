v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with built-in hysteresis} -720 -580 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 -420 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -700 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 -330 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -700 -300 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -700 -270 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -700 -240 0 0 {name=p7 lab=out}

T {Tail and input pair} -460 -470 0 0 0.4 0.4 {}
B 4 -480 -480 300 -110 {fill=false}
N -260 -380 20 -380 {lab=vin}
N 20 -350 20 -380 {lab=vin}
N 20 -320 20 -350 {lab=vin}
N 20 -290 20 -240 {lab=tail}
N -140 -240 20 -240 {lab=tail}
N 20 -240 100 -240 {lab=tail}
N 100 -240 160 -240 {lab=tail}
N -140 -210 -140 -240 {lab=tail}
N -140 -180 -140 -210 {lab=tail}
N 160 -210 160 -240 {lab=tail}
N 160 -180 160 -210 {lab=tail}
C {devices/lab_pin.sym} -260 -380 0 0 {name=l1 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=M1 L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=vbp}
T {three p-units,
30 nA for a 2 us decision} 30 -293 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 100 -240 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -180 0 0 {name=M2 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l4 sig_type=std_logic lab=inp}
T {80 um2 against offset,
wide for headroom at 1.55 V} -130 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -180 0 1 {name=M3 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l5 sig_type=std_logic lab=inn}
T {as M2} 150 -153 0 1 0.2 0.2 {}

T {Mirror load with hysteresis} -460 -90 0 0 0.4 0.4 {}
B 4 -480 -100 560 260 {fill=false}
N -140 -150 -140 -60 {lab=a}
N -140 -60 -140 -30 {lab=a}
N -140 -60 -60 -60 {lab=a}
N -60 -60 -60 0 {lab=a}
N -100 0 120 0 {lab=a}
N -140 0 -140 30 {lab=vss}
N -140 30 -140 220 {lab=vss}
N 160 -150 160 -80 {lab=b}
N 160 -80 160 -30 {lab=b}
N 160 -80 480 -80 {lab=b}
N 360 -30 360 -80 {lab=b}
N 160 0 160 30 {lab=vss}
N 160 30 160 220 {lab=vss}
N 360 0 460 0 {lab=vss}
N 360 30 360 70 {lab=h}
N 360 70 360 110 {lab=h}
N 360 140 360 170 {lab=vss}
N 360 170 360 220 {lab=vss}
N -260 220 360 220 {lab=vss}
C {devices/lab_pin.sym} -60 -60 0 1 {name=l6 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 0 0 1 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror diode,
32 um2 against offset} -150 27 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 0 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror output} 170 27 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=M6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {a quarter more sink while
low, for the hysteresis} 370 27 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 70 0 1 {name=l9 sig_type=std_logic lab=h}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 140 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 140 0 0 {name=l10 sig_type=std_logic lab=c}
T {hysteresis switch} 370 167 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -260 220 0 0 {name=l12 sig_type=std_logic lab=vss}

T {Gain stage} 600 -470 0 0 0.4 0.4 {}
B 4 580 -480 840 260 {fill=false}
N 640 -270 700 -270 {lab=vin}
N 700 -230 700 -270 {lab=vin}
N 700 -200 700 -230 {lab=vin}
N 700 -170 700 -80 {lab=c}
N 700 -80 700 0 {lab=c}
N 700 -80 800 -80 {lab=c}
N 700 30 700 60 {lab=vss}
N 700 60 700 220 {lab=vss}
N 640 220 700 220 {lab=vss}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l13 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -200 0 0 {name=M8 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l14 sig_type=std_logic lab=vbp}
T {second stage,
two p-units} 710 -173 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l15 sig_type=std_logic lab=c}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 30 0 0 {name=M9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l16 sig_type=std_logic lab=b}
T {gain stage} 710 57 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 220 0 0 {name=l17 sig_type=std_logic lab=vss}

T {Current-starved inverter} 880 -470 0 0 0.4 0.4 {}
B 4 860 -480 1180 260 {fill=false}
N 960 -380 1020 -380 {lab=vin}
N 1020 -350 1020 -380 {lab=vin}
N 1020 -320 1020 -350 {lab=vin}
N 1020 -290 1020 -250 {lab=p1}
N 1020 -250 1020 -210 {lab=p1}
N 1020 -180 1120 -180 {lab=vin}
N 1020 -150 1020 -80 {lab=d}
N 1020 -80 1020 -10 {lab=d}
N 1020 -80 1140 -80 {lab=d}
N 980 -180 980 20 {lab=c}
N 900 -80 980 -80 {lab=c}
N 1020 20 1120 20 {lab=vss}
N 1020 50 1020 90 {lab=n1}
N 1020 90 1020 130 {lab=n1}
N 1020 160 1020 190 {lab=vss}
N 1020 190 1020 220 {lab=vss}
N 960 220 1020 220 {lab=vss}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l18 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -320 0 0 {name=M13 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l19 sig_type=std_logic lab=vbp}
T {20 nA pull-up limit} 1030 -293 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l20 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -180 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l21 sig_type=std_logic lab=vin}
T {as M10} 1030 -153 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l22 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l23 sig_type=std_logic lab=d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 20 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l24 sig_type=std_logic lab=vss}
T {current-starved
output inverter} 1030 47 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l25 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 160 0 0 {name=M12 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 160 0 0 {name=l26 sig_type=std_logic lab=vbn}
T {20 nA pull-down limit} 1030 187 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 220 0 0 {name=l27 sig_type=std_logic lab=vss}

T {Output buffers} 1220 -470 0 0 0.4 0.4 {}
B 4 1200 -480 1660 260 {fill=false}
N 1260 -260 1340 -260 {lab=vin}
N 1340 -260 1520 -260 {lab=vin}
N 1340 -210 1340 -260 {lab=vin}
N 1340 -180 1340 -210 {lab=vin}
N 1520 -210 1520 -260 {lab=vin}
N 1520 -180 1520 -210 {lab=vin}
N 1300 -180 1300 20 {lab=d}
N 1240 -80 1300 -80 {lab=d}
N 1340 -150 1340 -80 {lab=e}
N 1340 -80 1340 -10 {lab=e}
N 1340 -80 1420 -80 {lab=e}
N 1420 -80 1480 -80 {lab=e}
N 1480 -180 1480 20 {lab=e}
N 1520 -150 1520 -80 {lab=out}
N 1520 -80 1520 -10 {lab=out}
N 1520 -80 1600 -80 {lab=out}
N 1340 20 1340 50 {lab=vss}
N 1340 50 1340 100 {lab=vss}
N 1520 20 1520 50 {lab=vss}
N 1520 50 1520 100 {lab=vss}
N 1260 100 1340 100 {lab=vss}
N 1340 100 1520 100 {lab=vss}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l28 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l29 sig_type=std_logic lab=d}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -180 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M14} 1350 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 20 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {buffer for the pins} 1350 47 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1420 -80 0 0 {name=l30 sig_type=std_logic lab=e}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -180 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {as M14} 1530 -153 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 20 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {as M14} 1530 47 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l32 sig_type=std_logic lab=vss}
