v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vboot pump: charge pump to vout plus vin for the output switch gates} -1000 -600 0 0 0.5 0.5 {}
C {devices/iopin.sym} -980 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -980 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -980 -340 0 0 {name=p3 lab=vout}
C {devices/opin.sym} -980 -310 0 0 {name=p4 lab=vboot}
C {devices/ipin.sym} -980 -280 0 0 {name=p5 lab=drive}
C {devices/ipin.sym} -980 -250 0 0 {name=p6 lab=drive_n}

T {Clock drivers} -800 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -300 0 0 {name=Mpd_pa L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -680 -300 -680 -330 {lab=vin}
N -680 -330 -680 -350 {lab=vin}
C {devices/lab_pin.sym} -680 -350 0 1 {name=l1 sig_type=std_logic lab=vin}
T {minimum} -670 -276 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -180 0 0 {name=Mpd_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -680 -180 -680 -150 {lab=vss}
N -680 -150 -680 -130 {lab=vss}
C {devices/lab_pin.sym} -680 -130 2 0 {name=l2 sig_type=std_logic lab=vss}
T {minimum} -670 -156 0 0 0.2 0.2 {}
N -720 -300 -740 -300 {lab=drive}
N -740 -300 -740 -240 {lab=drive}
N -740 -240 -740 -180 {lab=drive}
N -740 -180 -720 -180 {lab=drive}
N -740 -240 -780 -240 {lab=drive}
C {devices/lab_pin.sym} -780 -240 0 0 {name=l3 sig_type=std_logic lab=drive}
N -680 -270 -680 -240 {lab=pump_bot_a}
N -680 -240 -680 -210 {lab=pump_bot_a}
N -680 -240 -540 -240 {lab=pump_bot_a}
N -540 -240 -460 -240 {lab=pump_bot_a}
C {devices/lab_pin.sym} -460 -240 0 1 {name=l4 sig_type=std_logic lab=pump_bot_a}
C {devices/capa.sym} -540 -210 0 0 {name=Cw_pba m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -540 -180 2 0 {name=l5 sig_type=std_logic lab=vss}
T {wire load} -470 -229 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 0 0 0 {name=Mpd_pb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -680 0 -680 -30 {lab=vin}
N -680 -30 -680 -50 {lab=vin}
C {devices/lab_pin.sym} -680 -50 0 1 {name=l6 sig_type=std_logic lab=vin}
T {minimum} -670 24 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 120 0 0 {name=Mpd_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -680 120 -680 150 {lab=vss}
N -680 150 -680 170 {lab=vss}
C {devices/lab_pin.sym} -680 170 2 0 {name=l7 sig_type=std_logic lab=vss}
T {minimum} -670 144 0 0 0.2 0.2 {}
N -720 0 -740 0 {lab=drive_n}
N -740 0 -740 60 {lab=drive_n}
N -740 60 -740 120 {lab=drive_n}
N -740 120 -720 120 {lab=drive_n}
N -740 60 -780 60 {lab=drive_n}
C {devices/lab_pin.sym} -780 60 0 0 {name=l8 sig_type=std_logic lab=drive_n}
N -680 30 -680 60 {lab=pump_bot_b}
N -680 60 -680 90 {lab=pump_bot_b}
N -680 60 -540 60 {lab=pump_bot_b}
N -540 60 -460 60 {lab=pump_bot_b}
C {devices/lab_pin.sym} -460 60 0 1 {name=l9 sig_type=std_logic lab=pump_bot_b}
C {devices/capa.sym} -540 90 0 0 {name=Cw_pbb m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -540 120 2 0 {name=l10 sig_type=std_logic lab=vss}
T {wire load} -470 71 0 0 0.2 0.2 {}

T {Pump capacitors} -240 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -240 0 0 {name=Cpa model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N -100 -270 -100 -300 {lab=pump_top_a}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l11 sig_type=std_logic lab=pump_top_a}
N -100 -210 -100 -180 {lab=pump_bot_a}
C {devices/lab_pin.sym} -100 -180 2 0 {name=l12 sig_type=std_logic lab=pump_bot_a}
T {1 pF, droop about 0.3 V at full load} 10 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 0 0 {name=Cpb model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N -100 30 -100 0 {lab=pump_top_b}
C {devices/lab_pin.sym} -100 0 0 1 {name=l13 sig_type=std_logic lab=pump_top_b}
N -100 90 -100 120 {lab=pump_bot_b}
C {devices/lab_pin.sym} -100 120 2 0 {name=l14 sig_type=std_logic lab=pump_bot_b}
T {1 pF, droop about 0.3 V at full load} 10 54 0 0 0.2 0.2 {}

T {Refill from vout} 250 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -240 0 1 {name=Mpc_a L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -240 330 -240 {lab=vss}
C {devices/lab_pin.sym} 330 -240 0 0 {name=l15 sig_type=std_logic lab=vss}
N 440 -210 440 -190 {lab=vout}
C {devices/lab_pin.sym} 440 -190 2 1 {name=l16 sig_type=std_logic lab=vout}
T {refills from vout, gate at vin above it} 430 -216 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -240 0 0 {name=Mpc_b L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 -240 830 -240 {lab=vss}
C {devices/lab_pin.sym} 830 -240 0 1 {name=l17 sig_type=std_logic lab=vss}
N 720 -210 720 -190 {lab=vout}
C {devices/lab_pin.sym} 720 -190 2 0 {name=l18 sig_type=std_logic lab=vout}
T {refills from vout, gate at vin above it} 730 -216 0 0 0.2 0.2 {}
N 440 -270 440 -320 {lab=pump_top_a}
N 440 -320 440 -340 {lab=pump_top_a}
C {devices/lab_pin.sym} 440 -340 0 1 {name=l19 sig_type=std_logic lab=pump_top_a}
N 720 -270 720 -300 {lab=pump_top_b}
N 720 -300 720 -340 {lab=pump_top_b}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l20 sig_type=std_logic lab=pump_top_b}
N 480 -240 480 -300 {lab=pump_top_b}
N 480 -300 720 -300 {lab=pump_top_b}
N 680 -240 680 -320 {lab=pump_top_a}
N 680 -320 440 -320 {lab=pump_top_a}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -40 0 0 {name=Mps_a L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 440 -70 440 -90 {lab=pump_top_a}
C {devices/lab_pin.sym} 440 -90 0 1 {name=l21 sig_type=std_logic lab=pump_top_a}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l22 sig_type=std_logic lab=pump_bot_b}
N 440 -40 550 -40 {lab=vss}
C {devices/lab_pin.sym} 550 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
N 440 -10 440 10 {lab=vout}
C {devices/lab_pin.sym} 440 10 2 0 {name=l24 sig_type=std_logic lab=vout}
T {minimum, holds the pump state while the clock rests} 450 -16 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -40 0 0 {name=Mps_b L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 780 -70 780 -90 {lab=pump_top_b}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l25 sig_type=std_logic lab=pump_top_b}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l26 sig_type=std_logic lab=pump_bot_a}
N 780 -40 890 -40 {lab=vss}
C {devices/lab_pin.sym} 890 -40 0 1 {name=l27 sig_type=std_logic lab=vss}
N 780 -10 780 10 {lab=vout}
C {devices/lab_pin.sym} 780 10 2 0 {name=l28 sig_type=std_logic lab=vout}
T {minimum, holds the pump state while the clock rests} 790 -16 0 0 0.2 0.2 {}

T {Transfer to vboot, precharge and hold} 1050 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -240 0 1 {name=Mpt_a L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1240 -240 1240 -210 {lab=vboot}
T {transfer, n-well on vboot} 1230 -216 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -240 0 0 {name=Mpt_b L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1520 -240 1520 -210 {lab=vboot}
T {transfer, n-well on vboot} 1530 -216 0 0 0.2 0.2 {}
N 1240 -270 1240 -300 {lab=pump_top_a}
N 1240 -300 1240 -320 {lab=pump_top_a}
N 1240 -320 1240 -340 {lab=pump_top_a}
C {devices/lab_pin.sym} 1240 -340 0 1 {name=l29 sig_type=std_logic lab=pump_top_a}
N 1520 -270 1520 -300 {lab=pump_top_b}
N 1520 -300 1520 -320 {lab=pump_top_b}
N 1520 -320 1520 -340 {lab=pump_top_b}
C {devices/lab_pin.sym} 1520 -340 0 1 {name=l30 sig_type=std_logic lab=pump_top_b}
N 1280 -240 1280 -300 {lab=pump_top_b}
N 1280 -300 1520 -300 {lab=pump_top_b}
N 1480 -240 1480 -320 {lab=pump_top_a}
N 1480 -320 1240 -320 {lab=pump_top_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -240 0 0 {name=Mpre L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1780 -270 1780 -290 {lab=vin}
C {devices/lab_pin.sym} 1780 -290 0 1 {name=l31 sig_type=std_logic lab=vin}
N 1780 -240 1780 -210 {lab=vboot}
T {precharge to vin at power-up} 1790 -216 0 0 0.2 0.2 {}
N 1240 -210 1240 -160 {lab=vboot}
N 1520 -210 1520 -160 {lab=vboot}
N 1780 -210 1780 -160 {lab=vboot}
N 1740 -240 1740 -160 {lab=vboot}
N 1240 -160 1520 -160 {lab=vboot}
N 1520 -160 1740 -160 {lab=vboot}
N 1740 -160 1780 -160 {lab=vboot}
N 1780 -160 1900 -160 {lab=vboot}
N 1900 -160 2000 -160 {lab=vboot}
C {devices/lab_pin.sym} 2000 -160 0 1 {name=l32 sig_type=std_logic lab=vboot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -130 0 0 {name=Cboot model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
N 1900 -100 1900 -80 {lab=vss}
C {devices/lab_pin.sym} 1900 -80 2 0 {name=l33 sig_type=std_logic lab=vss}
T {2 pF hold} 2010 -140 0 0 0.2 0.2 {}
