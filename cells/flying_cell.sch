v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flying capacitor cell: C1 and C2 with the switches S1 to S9} -1000 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -960 -560 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -960 -530 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -960 -500 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -960 -470 0 0 {name=p4 lab=gate_s1}
C {devices/ipin.sym} -960 -440 0 0 {name=p5 lab=gate_s2}
C {devices/ipin.sym} -960 -410 0 0 {name=p6 lab=gate_s3}
C {devices/ipin.sym} -960 -380 0 0 {name=p7 lab=gate_s46}
C {devices/ipin.sym} -960 -350 0 0 {name=p8 lab=gate_s57}
C {devices/ipin.sym} -960 -320 0 0 {name=p9 lab=gate_s8}
C {devices/ipin.sym} -960 -290 0 0 {name=p10 lab=gate_s9}

T {Input switches} -560 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -430 0 0 {name=MS1 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -400 -430 -400 -460 {lab=vin}
N -400 -460 -400 -480 {lab=vin}
C {devices/lab_pin.sym} -400 -480 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -440 -430 0 0 {name=l2 sig_type=std_logic lab=gate_s1}
T {about 10 kOhm at 1.8 V} -390 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -190 0 0 {name=MS9 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -400 -190 -400 -220 {lab=vin}
N -400 -220 -400 -240 {lab=vin}
C {devices/lab_pin.sym} -400 -240 0 1 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -440 -190 0 0 {name=l4 sig_type=std_logic lab=gate_s9}
T {about 10 kOhm at 1.8 V} -390 -150 0 0 0.2 0.2 {}

T {Flying capacitors} -60 -600 0 0 0.4 0.4 {}
N -400 -400 0 -400 {lab=c1_top}
N 0 -400 160 -400 {lab=c1_top}
N 0 -400 0 -380 {lab=c1_top}
C {devices/lab_wire.sym} -120 -400 0 0 {name=l5 sig_type=std_logic lab=c1_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=4 spiceprefix=X}
T {8 pF} -90 -370 0 0 0.2 0.2 {}
N 0 -320 0 -280 {lab=c1_bot}
N 0 -280 160 -280 {lab=c1_bot}
N 0 -280 0 -250 {lab=c1_bot}
C {devices/lab_wire.sym} -40 -280 0 1 {name=l6 sig_type=std_logic lab=c1_bot}
N -40 -280 0 -280 {lab=c1_bot}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -220 2 1 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l8 sig_type=std_logic lab=gate_s2}
T {wider for the body effect, n-well on vin} 10 -186 0 0 0.2 0.2 {}
N -400 -160 0 -160 {lab=c2_top}
N 0 -160 160 -160 {lab=c2_top}
N 0 -190 0 -160 {lab=c2_top}
N 0 -160 0 -140 {lab=c2_top}
C {devices/lab_wire.sym} -120 -160 0 0 {name=l9 sig_type=std_logic lab=c2_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -110 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=4 spiceprefix=X}
T {8 pF} -90 -130 0 0 0.2 0.2 {}
N 0 -80 0 -40 {lab=c2_bot}
N 0 -40 160 -40 {lab=c2_bot}
C {devices/lab_wire.sym} -40 -40 0 1 {name=l10 sig_type=std_logic lab=c2_bot}
N -40 -40 0 -40 {lab=c2_bot}

C {devices/capa.sym} 160 -370 0 0 {name=Cw_c1t m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 -340 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 -250 0 0 {name=Cw_c1b m=1 value=70f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 -220 2 0 {name=l12 sig_type=std_logic lab=vss}
T {met3 plate to substrate} 200 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 -130 0 0 {name=Cw_c2t m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 -100 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 -10 0 0 {name=Cw_c2b m=1 value=70f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 160 20 2 0 {name=l14 sig_type=std_logic lab=vss}
T {met3 plate to substrate} 200 0 0 0 0.2 0.2 {}

T {Output switches} 380 -600 0 0 0.4 0.4 {}
N 160 -400 440 -400 {lab=c1_top}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -370 0 0 {name=MS4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l15 sig_type=std_logic lab=gate_s46}
N 440 -340 440 -320 {lab=vout}
C {devices/lab_pin.sym} 440 -320 2 1 {name=l16 sig_type=std_logic lab=vout}
N 440 -370 460 -370 {lab=vss}
N 460 -370 460 -310 {lab=vss}
C {devices/lab_pin.sym} 460 -310 2 0 {name=l17 sig_type=std_logic lab=vss}
T {about 10 kOhm from vboot} 480 -346 0 0 0.2 0.2 {}
N 160 -280 440 -280 {lab=c1_bot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -250 0 0 {name=MS8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l18 sig_type=std_logic lab=gate_s8}
N 440 -220 440 -200 {lab=vout}
C {devices/lab_pin.sym} 440 -200 2 1 {name=l19 sig_type=std_logic lab=vout}
N 440 -250 460 -250 {lab=vss}
N 460 -250 460 -190 {lab=vss}
C {devices/lab_pin.sym} 460 -190 2 0 {name=l20 sig_type=std_logic lab=vss}
T {about 10 kOhm from vboot} 480 -226 0 0 0.2 0.2 {}
N 160 -160 440 -160 {lab=c2_top}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -130 0 0 {name=MS6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l21 sig_type=std_logic lab=gate_s46}
N 440 -100 440 -80 {lab=vout}
C {devices/lab_pin.sym} 440 -80 2 1 {name=l22 sig_type=std_logic lab=vout}
N 440 -130 460 -130 {lab=vss}
N 460 -130 460 -70 {lab=vss}
C {devices/lab_pin.sym} 460 -70 2 0 {name=l23 sig_type=std_logic lab=vss}
T {about 10 kOhm from vboot} 480 -106 0 0 0.2 0.2 {}
N 160 -40 440 -40 {lab=c2_bot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -10 0 0 {name=MS3 L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l24 sig_type=std_logic lab=gate_s3}
N 440 20 440 40 {lab=vout}
C {devices/lab_pin.sym} 440 40 2 1 {name=l25 sig_type=std_logic lab=vout}
N 440 -10 460 -10 {lab=vss}
N 460 -10 460 50 {lab=vss}
C {devices/lab_pin.sym} 460 50 2 0 {name=l26 sig_type=std_logic lab=vss}
T {slightly wider, series current in both ratios} 480 14 0 0 0.2 0.2 {}

T {Ground switches} 720 -600 0 0 0.4 0.4 {}
N 440 -280 820 -280 {lab=c1_bot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=MS5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l27 sig_type=std_logic lab=gate_s57}
N 820 -250 820 -220 {lab=vss}
N 820 -220 820 -200 {lab=vss}
C {devices/lab_pin.sym} 820 -200 2 0 {name=l28 sig_type=std_logic lab=vss}
T {about 10 kOhm at 1.8 V} 850 -226 0 0 0.2 0.2 {}
N 440 -40 820 -40 {lab=c2_bot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -10 0 0 {name=MS7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l29 sig_type=std_logic lab=gate_s57}
N 820 -10 820 20 {lab=vss}
N 820 20 820 40 {lab=vss}
C {devices/lab_pin.sym} 820 40 2 0 {name=l30 sig_type=std_logic lab=vss}
T {about 10 kOhm at 1.8 V} 850 14 0 0 0.2 0.2 {}
