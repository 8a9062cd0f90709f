v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with built-in hysteresis} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {three p-units, 30 nA for a 2 us decision} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {80 um2 against offset, wide for headroom at 1.55 V} 480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 L=4 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {80 um2 against offset, wide for headroom at 1.55 V} 900 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode, 32 um2 against offset} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror output} 1740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=M6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {a quarter more sink while low sets the hysteresis} 2160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {hysteresis switch} 60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 200 0 0 {name=M8 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 170 0 1 {name=l31 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=vin}
T {second stage, two p-units} 480 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 200 0 0 {name=M9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gain stage} 900 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 200 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {current-starved output inverter} 1320 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 200 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l43 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M12 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {20 nA pull-down limit} 2160 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M13 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vin}
T {20 nA pull-up limit} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 400 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l53 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 440 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {buffer for the pins} 480 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 400 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l57 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 820 400 0 0 {name=l58 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 860 370 0 1 {name=l59 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 860 400 0 1 {name=l60 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 400 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l62 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 400 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l66 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l68 sig_type=std_logic lab=vin}
