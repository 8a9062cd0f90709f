v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Linear branch: 5T OTA, native follower, sag boost and pass-current flag} -1200 -1040 0 0 0.5 0.5 {}
T {The OTA mirror returns to vss, so the gate can fall below vout and cut the follower while the output is high.} -1200 -980 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1180 -860 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -1180 -830 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1180 -800 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -1180 -770 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -1180 -740 0 0 {name=p5 lab=tap_lin}
C {devices/ipin.sym} -1180 -710 0 0 {name=p6 lab=tap_boost}
C {devices/ipin.sym} -1180 -680 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -1180 -650 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -1180 -620 0 0 {name=p9 lab=lin_dis}
C {devices/opin.sym} -1180 -590 0 0 {name=p10 lab=lin_flag}

T {Tail and enable} -760 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -680 0 0 {name=MT L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -680 -680 -680 -710 {lab=vin}
N -680 -710 -680 -730 {lab=vin}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -720 -680 0 0 {name=l2 sig_type=std_logic lab=vbp}
T {three p-units, 30 nA tail} -670 -656 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -430 -680 0 0 {name=MA L=1 W=5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -410 -680 -410 -710 {lab=vin}
N -410 -710 -410 -730 {lab=vin}
C {devices/lab_pin.sym} -410 -730 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -450 -680 0 0 {name=l4 sig_type=std_logic lab=rd}
T {3 of 10 diode units, adaptive tail} -400 -656 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -680 0 0 {name=MBM L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -140 -680 -140 -710 {lab=vin}
N -140 -710 -140 -730 {lab=vin}
C {devices/lab_pin.sym} -140 -730 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -180 -680 0 0 {name=l6 sig_type=std_logic lab=bd}
T {boost mirror, 1:1} -130 -656 0 0 0.2 0.2 {}
N -680 -650 -680 -620 {lab=ts}
N -410 -650 -410 -620 {lab=ts}
N -140 -650 -140 -620 {lab=ts}
N -680 -620 -410 -620 {lab=ts}
N -410 -620 -140 -620 {lab=ts}
C {devices/lab_wire.sym} -560 -620 0 0 {name=l7 sig_type=std_logic lab=ts}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -430 -530 0 0 {name=MEN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -410 -620 -410 -560 {lab=ts}
N -410 -530 -350 -530 {lab=vin}
C {devices/lab_pin.sym} -350 -530 0 1 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -450 -530 0 0 {name=l9 sig_type=std_logic lab=lin_dis}
T {enable switch, cuts every tail source} -400 -506 0 0 0.2 0.2 {}
N -410 -500 -410 -480 {lab=cs}
N -410 -480 -410 -460 {lab=cs}
C {devices/lab_pin.sym} -410 -480 0 0 {name=l10 sig_type=std_logic lab=cs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -530 0 0 {name=MOG L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 -560 80 -580 {lab=gate}
C {devices/lab_pin.sym} 80 -580 0 1 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 40 -530 0 0 {name=l12 sig_type=std_logic lab=lin_dis}
N 80 -530 80 -500 {lab=vss}
N 80 -500 80 -480 {lab=vss}
C {devices/lab_pin.sym} 80 -480 2 0 {name=l13 sig_type=std_logic lab=vss}
T {off, gate to vss} 90 -506 0 0 0.2 0.2 {}

T {Error amplifier} -1000 -470 0 0 0.4 0.4 {}
N -580 -460 -410 -460 {lab=cs}
N -410 -460 -240 -460 {lab=cs}
N -580 -460 -580 -430 {lab=cs}
N -240 -460 -240 -430 {lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -400 0 0 {name=M1 L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -580 -400 -580 -430 {lab=cs}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l14 sig_type=std_logic lab=vref}
T {640 um2 as one device for 5 mV over mismatch, body tied for headroom} -630 -376 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 -400 0 1 {name=M2 L=20 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -240 -400 -240 -430 {lab=cs}
C {devices/lab_pin.sym} -200 -400 0 1 {name=l15 sig_type=std_logic lab=tap_lin}
T {matches M1} -190 -376 0 0 0.2 0.2 {}
N -580 -370 -580 -330 {lab=n1}
N -580 -330 -580 -290 {lab=n1}
N -580 -330 -500 -330 {lab=n1}
N -500 -330 -500 -260 {lab=n1}
C {devices/lab_wire.sym} -520 -330 0 0 {name=l16 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -560 -260 0 1 {name=M3 L=20 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -580 -260 -580 -230 {lab=vss}
N -580 -230 -580 -210 {lab=vss}
C {devices/lab_pin.sym} -580 -210 2 1 {name=l17 sig_type=std_logic lab=vss}
T {mirror on vss, 320 um2 as one device} -590 -236 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -260 -260 0 0 {name=M4 L=20 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -240 -260 -240 -230 {lab=vss}
N -240 -230 -240 -210 {lab=vss}
C {devices/lab_pin.sym} -240 -210 2 0 {name=l18 sig_type=std_logic lab=vss}
T {matches M3, pulls the gate to vss while vout is high} -230 -236 0 0 0.2 0.2 {}
N -540 -260 -500 -260 {lab=n1}
N -500 -260 -280 -260 {lab=n1}
N -240 -370 -240 -330 {lab=gate}
N -240 -330 -240 -290 {lab=gate}
N -240 -330 200 -330 {lab=gate}
C {devices/lab_wire.sym} 100 -330 0 0 {name=l19 sig_type=std_logic lab=gate}

T {Pass device and replica} 250 -580 0 0 0.4 0.4 {}
N 200 -330 200 -300 {lab=gate}
N 200 -300 280 -300 {lab=gate}
N 200 -300 200 -190 {lab=gate}
N 200 -190 660 -190 {lab=gate}
N 660 -190 660 -300 {lab=gate}
N 660 -300 680 -300 {lab=gate}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -300 0 0 {name=MP L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 320 -330 320 -350 {lab=vin}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l20 sig_type=std_logic lab=vin}
N 320 -300 380 -300 {lab=vss}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l21 sig_type=std_logic lab=vss}
N 320 -270 320 -250 {lab=vout}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l22 sig_type=std_logic lab=vout}
T {pass, 10 uA at 1.21 V gate in ss cold} 330 -276 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 -300 0 0 {name=MR L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 720 -300 780 -300 {lab=vss}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l23 sig_type=std_logic lab=vss}
N 720 -270 720 -250 {lab=vout}
C {devices/lab_pin.sym} 720 -250 2 0 {name=l24 sig_type=std_logic lab=vout}
T {1:20 replica} 730 -276 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -440 0 0 {name=MD L=1 W=5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 720 -440 720 -470 {lab=vin}
N 720 -470 720 -490 {lab=vin}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l25 sig_type=std_logic lab=vin}
T {replica diode, ten units, low Vsg} 730 -416 0 0 0.2 0.2 {}
N 720 -410 720 -370 {lab=rd}
N 720 -370 720 -330 {lab=rd}
N 680 -440 660 -440 {lab=rd}
N 660 -440 660 -370 {lab=rd}
N 660 -370 720 -370 {lab=rd}
N 720 -370 840 -370 {lab=rd}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l26 sig_type=std_logic lab=rd}

T {Compensation} 950 -580 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1000 -330 1000 -350 {lab=gate}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l27 sig_type=std_logic lab=gate}
N 1000 -270 1000 -250 {lab=vss}
C {devices/lab_pin.sym} 1000 -250 2 0 {name=l28 sig_type=std_logic lab=vss}
T {7.2 pF, dominant pole at the gate} 1015 -380 0 0 0.2 0.2 {}

T {Tap speed-up} 1250 -580 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -380 0 0 {name=CLT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1300 -410 1300 -430 {lab=vout}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l29 sig_type=std_logic lab=vout}
T {2 pF, tap_lin follows a fast rise despite the pair's gate} 1400 -390 0 0 0.2 0.2 {}
N 1300 -350 1300 -320 {lab=tap_lin}
N 1300 -320 1300 -290 {lab=tap_lin}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l30 sig_type=std_logic lab=tap_lin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -260 0 0 {name=CLB model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 1300 -230 1300 -210 {lab=vss}
C {devices/lab_pin.sym} 1300 -210 2 0 {name=l31 sig_type=std_logic lab=vss}
T {in the divider's ratio with the pair's gate} 1400 -270 0 0 0.2 0.2 {}

T {Sag boost comparator} -1000 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 200 0 1 {name=MC3 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -760 200 -760 170 {lab=vin}
N -760 170 -760 150 {lab=vin}
C {devices/lab_pin.sym} -760 150 0 0 {name=l32 sig_type=std_logic lab=vin}
T {long L against the Early effect at 3.6 V} -770 224 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -480 200 0 0 {name=MC4 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -460 200 -460 170 {lab=vin}
N -460 170 -460 150 {lab=vin}
C {devices/lab_pin.sym} -460 150 0 1 {name=l33 sig_type=std_logic lab=vin}
T {bout high in a sag} -450 224 0 0 0.2 0.2 {}
N -720 200 -620 200 {lab=bn1}
N -620 200 -500 200 {lab=bn1}
N -620 200 -620 260 {lab=bn1}
N -620 260 -760 260 {lab=bn1}
N -760 230 -760 260 {lab=bn1}
N -760 260 -760 310 {lab=bn1}
C {devices/lab_wire.sym} -680 260 0 0 {name=l34 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -780 340 0 0 {name=MC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} -800 340 0 0 {name=l35 sig_type=std_logic lab=vref}
N -760 340 -700 340 {lab=vss}
C {devices/lab_pin.sym} -700 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {native pair, works at 0.4 V inputs} -810 364 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -440 340 0 1 {name=MC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} -420 340 0 1 {name=l37 sig_type=std_logic lab=tap_boost}
N -460 340 -520 340 {lab=vss}
C {devices/lab_pin.sym} -520 340 0 0 {name=l38 sig_type=std_logic lab=vss}
T {native pair} -410 364 0 0 0.2 0.2 {}
N -460 230 -460 270 {lab=bout}
N -460 270 -460 310 {lab=bout}
N -760 370 -760 400 {lab=bcs}
N -460 370 -460 400 {lab=bcs}
N -760 400 -610 400 {lab=bcs}
N -610 400 -460 400 {lab=bcs}
N -610 400 -610 430 {lab=bcs}
C {devices/lab_wire.sym} -690 400 0 0 {name=l39 sig_type=std_logic lab=bcs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -630 460 0 0 {name=MCT L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -650 460 0 0 {name=l40 sig_type=std_logic lab=vbn}
N -610 460 -610 490 {lab=vss}
N -610 490 -610 510 {lab=vss}
C {devices/lab_pin.sym} -610 510 2 0 {name=l41 sig_type=std_logic lab=vss}
T {two n-units, alive before vbp at start-up} -600 484 0 0 0.2 0.2 {}
N -460 270 -300 270 {lab=bout}
N -300 270 -300 340 {lab=bout}
N -300 340 -260 340 {lab=bout}
C {devices/lab_wire.sym} -340 270 0 0 {name=l42 sig_type=std_logic lab=bout}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 200 0 0 {name=MV1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -220 200 -220 170 {lab=vin}
N -220 170 -220 150 {lab=vin}
C {devices/lab_pin.sym} -220 150 0 1 {name=l43 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -260 200 0 0 {name=l44 sig_type=std_logic lab=vbp}
T {one p-unit load} -210 224 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -240 340 0 0 {name=MV2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -220 340 -220 370 {lab=vss}
N -220 370 -220 390 {lab=vss}
C {devices/lab_pin.sym} -220 390 2 0 {name=l45 sig_type=std_logic lab=vss}
T {trips near 0.7 V, so bout swings little} -210 364 0 0 0.2 0.2 {}
N -220 230 -220 270 {lab=bb}
N -220 270 -220 310 {lab=bb}
N -220 270 -20 270 {lab=bb}
N -20 270 -20 160 {lab=bb}
N -20 160 80 160 {lab=bb}
C {devices/lab_wire.sym} -100 270 0 0 {name=l46 sig_type=std_logic lab=bb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 160 0 0 {name=MV3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 120 160 120 130 {lab=vin}
N 120 130 120 110 {lab=vin}
C {devices/lab_pin.sym} 120 110 0 1 {name=l47 sig_type=std_logic lab=vin}
T {nor with lin_dis} 130 184 0 0 0.2 0.2 {}
N 120 190 120 210 {lab=bx}
N 120 210 120 230 {lab=bx}
C {devices/lab_pin.sym} 120 210 0 0 {name=l48 sig_type=std_logic lab=bx}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 260 0 0 {name=MV4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 260 0 0 {name=l49 sig_type=std_logic lab=lin_dis}
N 120 260 180 260 {lab=vin}
C {devices/lab_pin.sym} 180 260 0 1 {name=l50 sig_type=std_logic lab=vin}
T {nor with lin_dis} 130 284 0 0 0.2 0.2 {}
N 120 290 120 330 {lab=bst}
N 120 330 120 360 {lab=bst}
N 120 330 380 330 {lab=bst}
N 380 330 380 360 {lab=bst}
N 380 330 480 330 {lab=bst}
C {devices/lab_pin.sym} 480 330 0 1 {name=l51 sig_type=std_logic lab=bst}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 390 0 0 {name=MV5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 390 0 0 {name=l52 sig_type=std_logic lab=bb}
N 120 390 120 420 {lab=vss}
N 120 420 120 440 {lab=vss}
C {devices/lab_pin.sym} 120 440 2 0 {name=l53 sig_type=std_logic lab=vss}
T {nor with lin_dis} 130 414 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 390 0 0 {name=MV6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 390 0 0 {name=l54 sig_type=std_logic lab=lin_dis}
N 380 390 380 420 {lab=vss}
N 380 420 380 440 {lab=vss}
C {devices/lab_pin.sym} 380 440 2 0 {name=l55 sig_type=std_logic lab=vss}
T {nor with lin_dis} 390 414 0 0 0.2 0.2 {}

T {Tail boost} 620 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 160 0 0 {name=MBD L=4 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 720 160 720 130 {lab=vin}
N 720 130 720 110 {lab=vin}
C {devices/lab_pin.sym} 720 110 0 1 {name=l56 sig_type=std_logic lab=vin}
T {boost diode, local node so it slews fast} 730 184 0 0 0.2 0.2 {}
N 680 160 660 160 {lab=bd}
N 660 160 660 220 {lab=bd}
N 660 220 720 220 {lab=bd}
N 720 190 720 220 {lab=bd}
N 720 220 720 250 {lab=bd}
N 720 220 860 220 {lab=bd}
C {devices/lab_pin.sym} 860 220 0 1 {name=l57 sig_type=std_logic lab=bd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 280 0 0 {name=MBS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 280 0 0 {name=l58 sig_type=std_logic lab=bst}
N 720 280 780 280 {lab=vss}
C {devices/lab_pin.sym} 780 280 0 1 {name=l59 sig_type=std_logic lab=vss}
T {boost switch} 730 304 0 0 0.2 0.2 {}
N 720 310 720 340 {lab=bn}
N 720 340 720 370 {lab=bn}
C {devices/lab_pin.sym} 720 340 0 0 {name=l60 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=MBN L=4 W=1 nf=1 mult=27 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 400 0 0 {name=l61 sig_type=std_logic lab=vbn}
N 720 400 720 430 {lab=vss}
N 720 430 720 450 {lab=vss}
C {devices/lab_pin.sym} 720 450 2 0 {name=l62 sig_type=std_logic lab=vss}
T {27 n-units, tenfold tail in a sag} 730 424 0 0 0.2 0.2 {}

T {Pass-current flag} 1150 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MF L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1220 160 1220 130 {lab=vin}
N 1220 130 1220 110 {lab=vin}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l63 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l64 sig_type=std_logic lab=rd}
T {one diode unit, pass/200} 1230 184 0 0 0.2 0.2 {}
N 1220 190 1220 220 {lab=fc}
N 1220 220 1220 250 {lab=fc}
N 1220 220 1480 220 {lab=fc}
N 1480 220 1480 250 {lab=fc}
N 1480 220 1720 220 {lab=fc}
C {devices/lab_wire.sym} 1620 220 0 0 {name=l65 sig_type=std_logic lab=fc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 280 0 0 {name=MFS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l66 sig_type=std_logic lab=vbn}
N 1220 280 1220 310 {lab=vss}
N 1220 310 1220 330 {lab=vss}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l67 sig_type=std_logic lab=vss}
T {one n-unit, trips at 2 uA pass} 1230 304 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 280 0 0 {name=MFO L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l68 sig_type=std_logic lab=lin_dis}
N 1480 280 1480 310 {lab=vss}
N 1480 310 1480 330 {lab=vss}
C {devices/lab_pin.sym} 1480 330 2 0 {name=l69 sig_type=std_logic lab=vss}
T {off, flag low} 1490 304 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 100 0 0 {name=MI1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1800 100 1800 70 {lab=vin}
N 1800 70 1800 50 {lab=vin}
C {devices/lab_pin.sym} 1800 50 0 1 {name=l70 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l71 sig_type=std_logic lab=vbp}
T {starved inverter, p-unit} 1810 124 0 0 0.2 0.2 {}
N 1800 130 1800 150 {lab=fp}
N 1800 150 1800 170 {lab=fp}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l72 sig_type=std_logic lab=fp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 200 0 0 {name=MI2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1800 200 1860 200 {lab=vin}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l73 sig_type=std_logic lab=vin}
T {starved inverter} 1810 224 0 0 0.2 0.2 {}
N 1800 230 1800 250 {lab=fo}
N 1800 250 1800 270 {lab=fo}
N 1800 250 1960 250 {lab=fo}
C {devices/lab_wire.sym} 1920 250 0 0 {name=l74 sig_type=std_logic lab=fo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 300 0 0 {name=MI3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1800 300 1860 300 {lab=vss}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l75 sig_type=std_logic lab=vss}
T {starved inverter} 1810 324 0 0 0.2 0.2 {}
N 1760 200 1720 200 {lab=fc}
N 1720 200 1720 220 {lab=fc}
N 1720 220 1720 300 {lab=fc}
N 1720 300 1760 300 {lab=fc}
N 1800 330 1800 350 {lab=fn}
N 1800 350 1800 370 {lab=fn}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l76 sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 400 0 0 {name=MI4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l77 sig_type=std_logic lab=vbn}
N 1800 400 1800 430 {lab=vss}
N 1800 430 1800 450 {lab=vss}
C {devices/lab_pin.sym} 1800 450 2 0 {name=l78 sig_type=std_logic lab=vss}
T {starved inverter, n-unit} 1810 424 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 190 0 0 {name=MI5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2020 190 2020 160 {lab=vin}
N 2020 160 2020 140 {lab=vin}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l79 sig_type=std_logic lab=vin}
T {output inverter} 2030 214 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 310 0 0 {name=MI6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 310 2020 340 {lab=vss}
N 2020 340 2020 360 {lab=vss}
C {devices/lab_pin.sym} 2020 360 2 0 {name=l80 sig_type=std_logic lab=vss}
T {output inverter} 2030 334 0 0 0.2 0.2 {}
N 1980 190 1960 190 {lab=fo}
N 1960 190 1960 250 {lab=fo}
N 1960 250 1960 310 {lab=fo}
N 1960 310 1980 310 {lab=fo}
N 2020 220 2020 250 {lab=lin_flag}
N 2020 250 2020 280 {lab=lin_flag}
N 2020 250 2140 250 {lab=lin_flag}
C {devices/lab_pin.sym} 2140 250 0 1 {name=l81 sig_type=std_logic lab=lin_flag}
