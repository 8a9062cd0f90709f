v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear branch: 5T OTA, native follower, sag boost and pass-current flag} -400 -230 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=tap_lin}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=tap_boost}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=lin_dis}
C {devices/opin.sym} -400 180 0 0 {name=p10 lab=lin_flag}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MT L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {three p-units, 30 nA tail} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MA L=1 W=5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vin}
T {3 of 10 diode units, adaptive tail} 480 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MBM L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vin}
T {boost mirror, 1:1} 900 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MEN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vin}
T {enable switch, cuts every tail source} 1320 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=M1 L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=cs}
T {input pair 1:3, area for offset, body tied for headroom} 1740 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M2A L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=cs}
T {input pair, three copies} 2160 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M2B L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=cs}
T {input pair} 60 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 200 0 0 {name=M2C L=8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=tap_lin}
C {devices/lab_pin.sym} 440 170 0 1 {name=l31 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=cs}
T {input pair} 480 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 200 0 0 {name=M3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {native mirror on vout, headroom at 1.8 V, long L for hot} 900 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1260 200 0 0 {name=M4 L=8 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1:3 mirror, fast pull-down, clamps the gate at vout} 1320 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1680 200 0 0 {name=MS L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l41 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l43 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {opens the mirror return while off, no vout leak} 1740 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2100 200 0 0 {name=MP L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pass, 10 uA at 1.21 V gate in ss cold} 2160 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 400 0 0 {name=MR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1:20 replica} 60 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 400 0 0 {name=MD L=1 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 430 0 1 {name=l53 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 440 370 0 1 {name=l55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 sig_type=std_logic lab=vin}
T {replica diode, ten units, low Vsg} 480 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l57 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 840 430 0 1 {name=l58 sig_type=std_logic lab=vss}
T {7.2 pF, dominant pole at the gate} 900 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 400 0 0 {name=MOG L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l60 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {off, gate to vss} 1320 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 400 0 0 {name=MEP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l63 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l64 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l65 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l66 sig_type=std_logic lab=vin}
T {enable inverter} 1740 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=MEI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l67 sig_type=std_logic lab=lin_en}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l68 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {enable inverter} 2160 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MCT L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l71 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {two n-units, comparator tail, alive before vbp at start-up} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 600 0 0 {name=MC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l75 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 400 600 0 0 {name=l76 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 440 630 0 1 {name=l77 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} 440 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {native pair, works at 0.4 V inputs} 480 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 600 0 0 {name=MC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l79 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 820 600 0 0 {name=l80 sig_type=std_logic lab=tap_boost}
C {devices/lab_pin.sym} 860 630 0 1 {name=l81 sig_type=std_logic lab=bcs}
C {devices/lab_pin.sym} 860 600 0 1 {name=l82 sig_type=std_logic lab=vss}
T {native pair} 900 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 600 0 0 {name=MC3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l83 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l84 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l85 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l86 sig_type=std_logic lab=vin}
T {comparator mirror} 1320 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 600 0 0 {name=MC4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l87 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l88 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l89 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l90 sig_type=std_logic lab=vin}
T {comparator mirror, bout high in a sag} 1740 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=MV1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l91 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l94 sig_type=std_logic lab=vin}
T {one p-unit load} 2160 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MV2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l95 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l96 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l98 sig_type=std_logic lab=vss}
T {gain stage, trips near 0.7 V so bout swings little} 60 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 800 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l99 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 400 800 0 0 {name=l100 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 440 770 0 1 {name=l101 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 800 0 1 {name=l102 sig_type=std_logic lab=vin}
T {nor with lin_dis} 480 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 800 0 0 {name=MV4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l103 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} 820 800 0 0 {name=l104 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 860 770 0 1 {name=l105 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 860 800 0 1 {name=l106 sig_type=std_logic lab=vin}
T {nor with lin_dis} 900 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 800 0 0 {name=MV5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l107 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l108 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l110 sig_type=std_logic lab=vss}
T {nor with lin_dis} 1320 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 800 0 0 {name=MV6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l111 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l112 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l114 sig_type=std_logic lab=vss}
T {nor with lin_dis} 1740 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 800 0 0 {name=MBN L=4 W=1 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l115 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l116 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l118 sig_type=std_logic lab=vss}
T {27 n-units, tenfold tail in a sag} 2160 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MBS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l119 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l120 sig_type=std_logic lab=bst}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {boost switch} 60 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1000 0 0 {name=MBD L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l123 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l124 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 440 970 0 1 {name=l125 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l126 sig_type=std_logic lab=vin}
T {boost diode, local node so it slews fast} 480 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1000 0 0 {name=MF L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l127 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l128 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 860 970 0 1 {name=l129 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l130 sig_type=std_logic lab=vin}
T {one diode unit, pass/200} 900 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1000 0 0 {name=MFS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l131 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l134 sig_type=std_logic lab=vss}
T {one n-unit, trips at 2 uA pass} 1320 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1000 0 0 {name=MFO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l135 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l136 sig_type=std_logic lab=lin_dis}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l138 sig_type=std_logic lab=vss}
T {off, flag low} 1740 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MI1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l139 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l141 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l142 sig_type=std_logic lab=vin}
T {starved inverter, p-unit} 2160 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MI2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l143 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l144 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l146 sig_type=std_logic lab=vin}
T {starved inverter} 60 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1200 0 0 {name=MI3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l147 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l148 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l149 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l150 sig_type=std_logic lab=vss}
T {starved inverter} 480 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=MI4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l151 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l152 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l154 sig_type=std_logic lab=vss}
T {starved inverter, n-unit} 900 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1200 0 0 {name=MI5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l155 sig_type=std_logic lab=lin_flag}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l156 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l157 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l158 sig_type=std_logic lab=vin}
T {output inverter} 1320 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1200 0 0 {name=MI6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l159 sig_type=std_logic lab=lin_flag}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l160 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l162 sig_type=std_logic lab=vss}
T {output inverter} 1740 1140 0 0 0.25 0.25 {}
