v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit driver: phase level shift, break-before-make and switch gate drivers} -1400 -1040 0 0 0.5 0.5 {}
C {devices/iopin.sym} -1380 -700 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -1380 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1380 -640 0 0 {name=p3 lab=vboot}
C {devices/iopin.sym} -1380 -610 0 0 {name=p4 lab=vring}
C {devices/ipin.sym} -1380 -580 0 0 {name=p5 lab=ph}
C {devices/ipin.sym} -1380 -550 0 0 {name=p6 lab=run}
C {devices/ipin.sym} -1380 -520 0 0 {name=p7 lab=div3}
C {devices/opin.sym} -1380 -490 0 0 {name=p8 lab=gate_s1}
C {devices/opin.sym} -1380 -460 0 0 {name=p9 lab=gate_s2}
C {devices/opin.sym} -1380 -430 0 0 {name=p10 lab=gate_s3}
C {devices/opin.sym} -1380 -400 0 0 {name=p11 lab=gate_s46}
C {devices/opin.sym} -1380 -370 0 0 {name=p12 lab=gate_s57}
C {devices/opin.sym} -1380 -340 0 0 {name=p13 lab=gate_s8}
C {devices/opin.sym} -1380 -310 0 0 {name=p14 lab=gate_s9}
C {devices/opin.sym} -1380 -280 0 0 {name=p15 lab=request}
C {devices/opin.sym} -1380 -250 0 0 {name=p16 lab=request_n}

T {Run and ratio inverters} -1120 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 -560 0 0 {name=Mrun_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -980 -560 -980 -590 {lab=vin}
N -980 -590 -980 -610 {lab=vin}
C {devices/lab_pin.sym} -980 -610 0 1 {name=l1 sig_type=std_logic lab=vin}
T {minimum, static} -970 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -440 0 0 {name=Mrun_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -980 -440 -980 -410 {lab=vss}
N -980 -410 -980 -390 {lab=vss}
C {devices/lab_pin.sym} -980 -390 2 0 {name=l2 sig_type=std_logic lab=vss}
T {minimum, static} -970 -416 0 0 0.2 0.2 {}
N -980 -530 -980 -500 {lab=run_n}
N -980 -500 -980 -470 {lab=run_n}
N -980 -500 -900 -500 {lab=run_n}
C {devices/lab_pin.sym} -900 -500 0 1 {name=l3 sig_type=std_logic lab=run_n}
N -1020 -560 -1040 -560 {lab=run}
N -1040 -560 -1040 -500 {lab=run}
N -1040 -500 -1040 -440 {lab=run}
N -1040 -440 -1020 -440 {lab=run}
N -1040 -500 -1080 -500 {lab=run}
C {devices/lab_pin.sym} -1080 -500 0 0 {name=l4 sig_type=std_logic lab=run}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -680 -560 0 0 {name=Mdiv_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -660 -560 -660 -590 {lab=vin}
N -660 -590 -660 -610 {lab=vin}
C {devices/lab_pin.sym} -660 -610 0 1 {name=l5 sig_type=std_logic lab=vin}
T {minimum, static} -650 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -680 -440 0 0 {name=Mdiv_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -660 -440 -660 -410 {lab=vss}
N -660 -410 -660 -390 {lab=vss}
C {devices/lab_pin.sym} -660 -390 2 0 {name=l6 sig_type=std_logic lab=vss}
T {minimum, static} -650 -416 0 0 0.2 0.2 {}
N -660 -530 -660 -500 {lab=div3_n}
N -660 -500 -660 -470 {lab=div3_n}
N -660 -500 -580 -500 {lab=div3_n}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l7 sig_type=std_logic lab=div3_n}
N -700 -560 -720 -560 {lab=div3}
N -720 -560 -720 -500 {lab=div3}
N -720 -500 -720 -440 {lab=div3}
N -720 -440 -700 -440 {lab=div3}
N -720 -500 -760 -500 {lab=div3}
C {devices/lab_pin.sym} -760 -500 0 0 {name=l8 sig_type=std_logic lab=div3}

T {Phase inverter and level shifter to vin} -400 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 0 {name=Mph_p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -280 -560 -280 -590 {lab=vring}
N -280 -590 -280 -610 {lab=vring}
C {devices/lab_pin.sym} -280 -610 0 1 {name=l9 sig_type=std_logic lab=vring}
T {small load on the ring tap} -270 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -440 0 0 {name=Mph_n L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 -440 -280 -410 {lab=vss}
N -280 -410 -280 -390 {lab=vss}
C {devices/lab_pin.sym} -280 -390 2 0 {name=l10 sig_type=std_logic lab=vss}
T {small load on the ring tap} -270 -416 0 0 0.2 0.2 {}
N -280 -530 -280 -500 {lab=phase_n}
N -280 -500 -280 -470 {lab=phase_n}
N -280 -500 -180 -500 {lab=phase_n}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l11 sig_type=std_logic lab=phase_n}
N -320 -560 -340 -560 {lab=ph}
N -340 -560 -340 -500 {lab=ph}
N -340 -500 -340 -440 {lab=ph}
N -340 -440 -320 -440 {lab=ph}
N -340 -500 -380 -500 {lab=ph}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l12 sig_type=std_logic lab=ph}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -560 0 1 {name=Mls_pa L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 100 -560 100 -590 {lab=vin}
N 100 -590 100 -610 {lab=vin}
C {devices/lab_pin.sym} 100 -610 0 1 {name=l13 sig_type=std_logic lab=vin}
T {long L, weak against the inputs} 90 -536 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -560 0 0 {name=Mls_pb L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -560 420 -590 {lab=vin}
N 420 -590 420 -610 {lab=vin}
C {devices/lab_pin.sym} 420 -610 0 1 {name=l14 sig_type=std_logic lab=vin}
T {long L, weak against the inputs} 430 -536 0 0 0.2 0.2 {}
N 100 -530 100 -480 {lab=request_n}
N 100 -480 100 -450 {lab=request_n}
N 100 -450 100 -430 {lab=request_n}
C {devices/lab_pin.sym} 100 -450 0 0 {name=l15 sig_type=std_logic lab=request_n}
N 420 -530 420 -500 {lab=request}
N 420 -500 420 -450 {lab=request}
N 420 -450 420 -430 {lab=request}
N 140 -560 140 -500 {lab=request}
N 140 -500 420 -500 {lab=request}
N 380 -560 380 -480 {lab=request_n}
N 380 -480 100 -480 {lab=request_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -400 0 0 {name=Mls_a L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l16 sig_type=std_logic lab=ph}
N 100 -400 230 -400 {lab=vss}
C {devices/lab_pin.sym} 230 -400 0 1 {name=l17 sig_type=std_logic lab=vss}
T {beats the long pull-up at 1.3 V} 110 -376 0 0 0.2 0.2 {}
N 100 -370 100 -350 {lab=ls_stack}
N 100 -350 100 -330 {lab=ls_stack}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l18 sig_type=std_logic lab=ls_stack}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -300 0 0 {name=Mls_en L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l19 sig_type=std_logic lab=run}
N 100 -300 100 -270 {lab=vss}
N 100 -270 100 -250 {lab=vss}
C {devices/lab_pin.sym} 100 -250 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as Mls_a, cuts the request while run is low} 110 -276 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=Mls_b L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l21 sig_type=std_logic lab=phase_n}
N 420 -400 420 -370 {lab=vss}
N 420 -370 420 -350 {lab=vss}
C {devices/lab_pin.sym} 420 -350 2 0 {name=l22 sig_type=std_logic lab=vss}
T {beats the long pull-up at 1.3 V} 430 -376 0 0 0.2 0.2 {}
N 420 -450 660 -450 {lab=request}
N 660 -450 660 -430 {lab=request}
C {devices/lab_wire.sym} 580 -450 0 0 {name=l23 sig_type=std_logic lab=request}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -400 0 0 {name=Mls_rst L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 sig_type=std_logic lab=run_n}
N 660 -400 660 -370 {lab=vss}
N 660 -370 660 -350 {lab=vss}
C {devices/lab_pin.sym} 660 -350 2 0 {name=l25 sig_type=std_logic lab=vss}
T {static reset, minimum} 670 -376 0 0 0.2 0.2 {}

T {Series break-before-make} 860 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -620 0 0 {name=Mser_p1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -620 1020 -650 {lab=vin}
N 1020 -650 1020 -670 {lab=vin}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l26 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l27 sig_type=std_logic lab=request_n}
T {long L, slow rise sets the dead time} 1030 -596 0 0 0.2 0.2 {}
N 1020 -590 1020 -560 {lab=ser_s1}
N 1020 -560 1020 -530 {lab=ser_s1}
C {devices/lab_pin.sym} 1020 -560 0 0 {name=l28 sig_type=std_logic lab=ser_s1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=Mser_p2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -500 1130 -500 {lab=vin}
C {devices/lab_pin.sym} 1130 -500 0 1 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l30 sig_type=std_logic lab=gate_s46}
T {long L, slow rise sets the dead time} 1030 -476 0 0 0.2 0.2 {}
N 1020 -470 1020 -440 {lab=ser_s2}
N 1020 -440 1020 -410 {lab=ser_s2}
C {devices/lab_pin.sym} 1020 -440 0 0 {name=l31 sig_type=std_logic lab=ser_s2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -380 0 0 {name=Mser_p3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -380 1130 -380 {lab=vin}
C {devices/lab_pin.sym} 1130 -380 0 1 {name=l32 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l33 sig_type=std_logic lab=gate_s57}
T {long L, slow rise sets the dead time} 1030 -356 0 0 0.2 0.2 {}
N 1020 -350 1020 -320 {lab=series}
N 1020 -320 1280 -320 {lab=series}
N 1280 -320 1540 -320 {lab=series}
N 1540 -320 1640 -320 {lab=series}
C {devices/lab_pin.sym} 1640 -320 0 1 {name=l34 sig_type=std_logic lab=series}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -260 0 0 {name=Mser_n1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1020 -320 1020 -290 {lab=series}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l35 sig_type=std_logic lab=request_n}
N 1020 -260 1020 -230 {lab=vss}
N 1020 -230 1020 -210 {lab=vss}
C {devices/lab_pin.sym} 1020 -210 2 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 1030 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -260 0 0 {name=Mser_n2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 -320 1280 -290 {lab=series}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l37 sig_type=std_logic lab=gate_s46}
N 1280 -260 1280 -230 {lab=vss}
N 1280 -230 1280 -210 {lab=vss}
C {devices/lab_pin.sym} 1280 -210 2 0 {name=l38 sig_type=std_logic lab=vss}
T {minimum, senses the S4 and S6 gates} 1290 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -260 0 0 {name=Mser_n3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1540 -320 1540 -290 {lab=series}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l39 sig_type=std_logic lab=gate_s57}
N 1540 -260 1540 -230 {lab=vss}
N 1540 -230 1540 -210 {lab=vss}
C {devices/lab_pin.sym} 1540 -210 2 0 {name=l40 sig_type=std_logic lab=vss}
T {minimum, senses the S5 and S7 gates} 1550 -236 0 0 0.2 0.2 {}

T {Parallel break-before-make} 1760 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -740 0 0 {name=Mpar_p1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -740 1920 -770 {lab=vin}
N 1920 -770 1920 -790 {lab=vin}
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 -740 0 0 {name=l42 sig_type=std_logic lab=request}
T {long L, slow rise sets the dead time} 1930 -716 0 0 0.2 0.2 {}
N 1920 -710 1920 -680 {lab=par_s1}
N 1920 -680 1920 -650 {lab=par_s1}
C {devices/lab_pin.sym} 1920 -680 0 0 {name=l43 sig_type=std_logic lab=par_s1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -620 0 0 {name=Mpar_p2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -620 2030 -620 {lab=vin}
C {devices/lab_pin.sym} 2030 -620 0 1 {name=l44 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l45 sig_type=std_logic lab=run_n}
T {long L, slow rise sets the dead time} 1930 -596 0 0 0.2 0.2 {}
N 1920 -590 1920 -560 {lab=par_s2}
N 1920 -560 1920 -530 {lab=par_s2}
C {devices/lab_pin.sym} 1920 -560 0 0 {name=l46 sig_type=std_logic lab=par_s2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -500 0 0 {name=Mpar_p3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -500 2030 -500 {lab=vin}
C {devices/lab_pin.sym} 2030 -500 0 1 {name=l47 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l48 sig_type=std_logic lab=gate_s3}
T {long L, slow rise sets the dead time} 1930 -476 0 0 0.2 0.2 {}
N 1920 -470 1920 -440 {lab=par_s3}
N 1920 -440 1920 -410 {lab=par_s3}
C {devices/lab_pin.sym} 1920 -440 0 0 {name=l49 sig_type=std_logic lab=par_s3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -380 0 0 {name=Mpar_p4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -380 2030 -380 {lab=vin}
C {devices/lab_pin.sym} 2030 -380 0 1 {name=l50 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=l51 sig_type=std_logic lab=gate_s8}
T {long L, slow rise sets the dead time} 1930 -356 0 0 0.2 0.2 {}
N 1920 -350 1920 -320 {lab=parallel}
N 1920 -320 2180 -320 {lab=parallel}
N 2180 -320 2440 -320 {lab=parallel}
N 2440 -320 2700 -320 {lab=parallel}
N 2700 -320 2800 -320 {lab=parallel}
C {devices/lab_pin.sym} 2800 -320 0 1 {name=l52 sig_type=std_logic lab=parallel}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -260 0 0 {name=Mpar_n1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 -320 1920 -290 {lab=parallel}
C {devices/lab_pin.sym} 1880 -260 0 0 {name=l53 sig_type=std_logic lab=request}
N 1920 -260 1920 -230 {lab=vss}
N 1920 -230 1920 -210 {lab=vss}
C {devices/lab_pin.sym} 1920 -210 2 0 {name=l54 sig_type=std_logic lab=vss}
T {minimum} 1930 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -260 0 0 {name=Mpar_n2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2180 -320 2180 -290 {lab=parallel}
C {devices/lab_pin.sym} 2140 -260 0 0 {name=l55 sig_type=std_logic lab=run_n}
N 2180 -260 2180 -230 {lab=vss}
N 2180 -230 2180 -210 {lab=vss}
C {devices/lab_pin.sym} 2180 -210 2 0 {name=l56 sig_type=std_logic lab=vss}
T {minimum} 2190 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 -260 0 0 {name=Mpar_n3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2440 -320 2440 -290 {lab=parallel}
C {devices/lab_pin.sym} 2400 -260 0 0 {name=l57 sig_type=std_logic lab=gate_s3}
N 2440 -260 2440 -230 {lab=vss}
N 2440 -230 2440 -210 {lab=vss}
C {devices/lab_pin.sym} 2440 -210 2 0 {name=l58 sig_type=std_logic lab=vss}
T {minimum, senses the S3 gate} 2450 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 -260 0 0 {name=Mpar_n4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2700 -320 2700 -290 {lab=parallel}
C {devices/lab_pin.sym} 2660 -260 0 0 {name=l59 sig_type=std_logic lab=gate_s8}
N 2700 -260 2700 -230 {lab=vss}
N 2700 -230 2700 -210 {lab=vss}
C {devices/lab_pin.sym} 2700 -210 2 0 {name=l60 sig_type=std_logic lab=vss}
T {minimum, senses the S8 gate} 2710 -236 0 0 0.2 0.2 {}

T {Drivers at vin} -1120 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 100 0 0 {name=Md1_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -980 100 -980 70 {lab=vin}
N -980 70 -980 50 {lab=vin}
C {devices/lab_pin.sym} -980 50 0 1 {name=l61 sig_type=std_logic lab=vin}
T {minimum, S1 gate is small} -970 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 220 0 0 {name=Md1_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -980 220 -980 250 {lab=vss}
N -980 250 -980 270 {lab=vss}
C {devices/lab_pin.sym} -980 270 2 0 {name=l62 sig_type=std_logic lab=vss}
T {minimum, S1 gate is small} -970 244 0 0 0.2 0.2 {}
N -1020 100 -1040 100 {lab=series}
N -1040 100 -1040 160 {lab=series}
N -1040 160 -1040 220 {lab=series}
N -1040 220 -1020 220 {lab=series}
N -1040 160 -1080 160 {lab=series}
C {devices/lab_pin.sym} -1080 160 0 0 {name=l63 sig_type=std_logic lab=series}
N -980 130 -980 160 {lab=gate_s1}
N -980 160 -980 190 {lab=gate_s1}
N -980 160 -840 160 {lab=gate_s1}
N -840 160 -760 160 {lab=gate_s1}
C {devices/lab_pin.sym} -760 160 0 1 {name=l64 sig_type=std_logic lab=gate_s1}
C {devices/capa.sym} -840 190 0 0 {name=Cw_gs1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -840 220 2 0 {name=l65 sig_type=std_logic lab=vss}
T {wire load} -770 171 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 100 0 0 {name=Md2_pa L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -480 100 -480 70 {lab=vin}
N -480 70 -480 50 {lab=vin}
C {devices/lab_pin.sym} -480 50 0 1 {name=l66 sig_type=std_logic lab=vin}
T {minimum NAND} -470 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 100 0 0 {name=Md2_pb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -260 100 -260 70 {lab=vin}
N -260 70 -260 50 {lab=vin}
C {devices/lab_pin.sym} -260 50 0 1 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -300 100 0 0 {name=l68 sig_type=std_logic lab=div3}
T {minimum NAND} -250 124 0 0 0.2 0.2 {}
N -480 130 -480 160 {lab=gate_s2}
N -260 130 -260 160 {lab=gate_s2}
N -480 160 -260 160 {lab=gate_s2}
N -480 160 -480 190 {lab=gate_s2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 220 0 0 {name=Md2_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -480 220 -370 220 {lab=vss}
C {devices/lab_pin.sym} -370 220 0 1 {name=l69 sig_type=std_logic lab=vss}
T {minimum NAND} -470 244 0 0 0.2 0.2 {}
N -480 250 -480 280 {lab=nand2_stack}
N -480 280 -480 310 {lab=nand2_stack}
C {devices/lab_pin.sym} -480 280 0 0 {name=l70 sig_type=std_logic lab=nand2_stack}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 340 0 0 {name=Md2_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -480 340 -480 370 {lab=vss}
N -480 370 -480 390 {lab=vss}
C {devices/lab_pin.sym} -480 390 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 340 0 0 {name=l72 sig_type=std_logic lab=div3}
T {minimum NAND} -470 364 0 0 0.2 0.2 {}
N -520 100 -540 100 {lab=series}
N -540 100 -540 160 {lab=series}
N -540 160 -540 220 {lab=series}
N -540 220 -520 220 {lab=series}
N -540 160 -580 160 {lab=series}
C {devices/lab_pin.sym} -580 160 0 0 {name=l73 sig_type=std_logic lab=series}
N -260 160 -120 160 {lab=gate_s2}
N -120 160 -40 160 {lab=gate_s2}
C {devices/lab_pin.sym} -40 160 0 1 {name=l74 sig_type=std_logic lab=gate_s2}
C {devices/capa.sym} -120 190 0 0 {name=Cw_gs2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -120 220 2 0 {name=l75 sig_type=std_logic lab=vss}
T {wire load} -50 171 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=Md9_pa L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 100 220 70 {lab=vin}
N 220 70 220 50 {lab=vin}
C {devices/lab_pin.sym} 220 50 0 1 {name=l76 sig_type=std_logic lab=vin}
T {minimum NAND} 230 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 100 0 0 {name=Md9_pb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 440 100 440 70 {lab=vin}
N 440 70 440 50 {lab=vin}
C {devices/lab_pin.sym} 440 50 0 1 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 400 100 0 0 {name=l78 sig_type=std_logic lab=div3_n}
T {minimum NAND} 450 124 0 0 0.2 0.2 {}
N 220 130 220 160 {lab=gate_s9}
N 440 130 440 160 {lab=gate_s9}
N 220 160 440 160 {lab=gate_s9}
N 220 160 220 190 {lab=gate_s9}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 220 0 0 {name=Md9_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 220 330 220 {lab=vss}
C {devices/lab_pin.sym} 330 220 0 1 {name=l79 sig_type=std_logic lab=vss}
T {minimum NAND} 230 244 0 0 0.2 0.2 {}
N 220 250 220 280 {lab=nand9_stack}
N 220 280 220 310 {lab=nand9_stack}
C {devices/lab_pin.sym} 220 280 0 0 {name=l80 sig_type=std_logic lab=nand9_stack}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=Md9_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 340 220 370 {lab=vss}
N 220 370 220 390 {lab=vss}
C {devices/lab_pin.sym} 220 390 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 340 0 0 {name=l82 sig_type=std_logic lab=div3_n}
T {minimum NAND} 230 364 0 0 0.2 0.2 {}
N 180 100 160 100 {lab=series}
N 160 100 160 160 {lab=series}
N 160 160 160 220 {lab=series}
N 160 220 180 220 {lab=series}
N 160 160 120 160 {lab=series}
C {devices/lab_pin.sym} 120 160 0 0 {name=l83 sig_type=std_logic lab=series}
N 440 160 580 160 {lab=gate_s9}
N 580 160 660 160 {lab=gate_s9}
C {devices/lab_pin.sym} 660 160 0 1 {name=l84 sig_type=std_logic lab=gate_s9}
C {devices/capa.sym} 580 190 0 0 {name=Cw_gs9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 580 220 2 0 {name=l85 sig_type=std_logic lab=vss}
T {wire load} 650 171 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 100 0 0 {name=Mdp_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 940 100 940 70 {lab=vin}
N 940 70 940 50 {lab=vin}
C {devices/lab_pin.sym} 940 50 0 1 {name=l86 sig_type=std_logic lab=vin}
T {minimum} 950 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 220 0 0 {name=Mdp_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 220 940 250 {lab=vss}
N 940 250 940 270 {lab=vss}
C {devices/lab_pin.sym} 940 270 2 0 {name=l87 sig_type=std_logic lab=vss}
T {minimum} 950 244 0 0 0.2 0.2 {}
N 900 100 880 100 {lab=parallel}
N 880 100 880 160 {lab=parallel}
N 880 160 880 220 {lab=parallel}
N 880 220 900 220 {lab=parallel}
N 880 160 840 160 {lab=parallel}
C {devices/lab_pin.sym} 840 160 0 0 {name=l88 sig_type=std_logic lab=parallel}
N 940 130 940 160 {lab=parallel_n}
N 940 160 940 190 {lab=parallel_n}
N 940 160 1160 160 {lab=parallel_n}
C {devices/lab_wire.sym} 1100 160 0 0 {name=l89 sig_type=std_logic lab=parallel_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=Md57_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1220 100 1220 70 {lab=vin}
N 1220 70 1220 50 {lab=vin}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l90 sig_type=std_logic lab=vin}
T {minimum, two small gates} 1230 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 220 0 0 {name=Md57_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1220 220 1220 250 {lab=vss}
N 1220 250 1220 270 {lab=vss}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l91 sig_type=std_logic lab=vss}
T {minimum, two small gates} 1230 244 0 0 0.2 0.2 {}
N 1180 100 1160 100 {lab=parallel_n}
N 1160 100 1160 160 {lab=parallel_n}
N 1160 160 1160 220 {lab=parallel_n}
N 1160 220 1180 220 {lab=parallel_n}
N 1220 130 1220 160 {lab=gate_s57}
N 1220 160 1220 190 {lab=gate_s57}
N 1220 160 1360 160 {lab=gate_s57}
N 1360 160 1440 160 {lab=gate_s57}
C {devices/lab_pin.sym} 1440 160 0 1 {name=l92 sig_type=std_logic lab=gate_s57}
C {devices/capa.sym} 1360 190 0 0 {name=Cw_gs57 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 220 2 0 {name=l93 sig_type=std_logic lab=vss}
T {wire load} 1430 171 0 0 0.2 0.2 {}

T {Boot level shifters to vboot} 1660 -100 0 0 0.4 0.4 {}
T {S3 gate} 1660 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 1 {name=Mb3_pb L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1780 100 1780 70 {lab=vboot}
N 1780 70 1780 50 {lab=vboot}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l94 sig_type=std_logic lab=vboot}
T {long L, weak latch} 1770 124 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 100 0 0 {name=Mb3_pa L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2060 100 2060 70 {lab=vboot}
N 2060 70 2060 50 {lab=vboot}
C {devices/lab_pin.sym} 2060 50 0 1 {name=l95 sig_type=std_logic lab=vboot}
T {long L, weak latch} 2070 124 0 0 0.2 0.2 {}
N 1780 130 1780 180 {lab=boot3_b}
N 1780 180 1780 210 {lab=boot3_b}
N 1780 210 1780 230 {lab=boot3_b}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l96 sig_type=std_logic lab=boot3_b}
N 2060 130 2060 160 {lab=boot3_a}
N 2060 160 2060 200 {lab=boot3_a}
N 2060 200 2060 230 {lab=boot3_a}
N 1820 100 1820 160 {lab=boot3_a}
N 1820 160 2060 160 {lab=boot3_a}
N 2020 100 2020 180 {lab=boot3_b}
N 2020 180 1780 180 {lab=boot3_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 260 0 0 {name=Mb3_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1780 260 1780 290 {lab=vss}
N 1780 290 1780 310 {lab=vss}
C {devices/lab_pin.sym} 1780 310 2 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l98 sig_type=std_logic lab=gate_s1}
T {minimum, beats the long pull-up} 1790 284 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 260 0 0 {name=Mb3_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2060 260 2060 290 {lab=vss}
N 2060 290 2060 310 {lab=vss}
C {devices/lab_pin.sym} 2060 310 2 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l100 sig_type=std_logic lab=series}
T {minimum, beats the long pull-up} 2070 284 0 0 0.2 0.2 {}
N 2060 200 2240 200 {lab=boot3_a}
C {devices/lab_wire.sym} 2200 200 0 0 {name=l101 sig_type=std_logic lab=boot3_a}
N 2260 100 2240 100 {lab=boot3_a}
N 2240 100 2240 200 {lab=boot3_a}
N 2240 200 2240 260 {lab=boot3_a}
N 2240 260 2260 260 {lab=boot3_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 100 0 0 {name=Mb3_po L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2300 100 2300 70 {lab=vboot}
N 2300 70 2300 50 {lab=vboot}
C {devices/lab_pin.sym} 2300 50 0 1 {name=l102 sig_type=std_logic lab=vboot}
T {minimum, switch gates are small} 2310 124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 260 0 0 {name=Mb3_no L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2300 260 2300 290 {lab=vss}
N 2300 290 2300 310 {lab=vss}
C {devices/lab_pin.sym} 2300 310 2 0 {name=l103 sig_type=std_logic lab=vss}
T {minimum, switch gates are small} 2310 284 0 0 0.2 0.2 {}
N 2300 130 2300 180 {lab=gate_s3}
N 2300 180 2300 230 {lab=gate_s3}
N 2300 180 2440 180 {lab=gate_s3}
N 2440 180 2520 180 {lab=gate_s3}
C {devices/lab_pin.sym} 2520 180 0 1 {name=l104 sig_type=std_logic lab=gate_s3}
C {devices/capa.sym} 2440 210 0 0 {name=Cw_gs3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2440 240 2 0 {name=l105 sig_type=std_logic lab=vss}
T {wire load} 2510 191 0 0 0.2 0.2 {}

T {S4 and S6 gates} 1660 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 460 0 1 {name=Mb46_pb L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1780 460 1780 430 {lab=vboot}
N 1780 430 1780 410 {lab=vboot}
C {devices/lab_pin.sym} 1780 410 0 1 {name=l106 sig_type=std_logic lab=vboot}
T {long L, weak latch} 1770 484 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 460 0 0 {name=Mb46_pa L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2060 460 2060 430 {lab=vboot}
N 2060 430 2060 410 {lab=vboot}
C {devices/lab_pin.sym} 2060 410 0 1 {name=l107 sig_type=std_logic lab=vboot}
T {long L, weak latch} 2070 484 0 0 0.2 0.2 {}
N 1780 490 1780 540 {lab=boot46_b}
N 1780 540 1780 570 {lab=boot46_b}
N 1780 570 1780 590 {lab=boot46_b}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l108 sig_type=std_logic lab=boot46_b}
N 2060 490 2060 520 {lab=boot46_a}
N 2060 520 2060 560 {lab=boot46_a}
N 2060 560 2060 590 {lab=boot46_a}
N 1820 460 1820 520 {lab=boot46_a}
N 1820 520 2060 520 {lab=boot46_a}
N 2020 460 2020 540 {lab=boot46_b}
N 2020 540 1780 540 {lab=boot46_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 620 0 0 {name=Mb46_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1780 620 1780 650 {lab=vss}
N 1780 650 1780 670 {lab=vss}
C {devices/lab_pin.sym} 1780 670 2 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l110 sig_type=std_logic lab=parallel_n}
T {minimum, beats the long pull-up} 1790 644 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 620 0 0 {name=Mb46_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2060 620 2060 650 {lab=vss}
N 2060 650 2060 670 {lab=vss}
C {devices/lab_pin.sym} 2060 670 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l112 sig_type=std_logic lab=parallel}
T {minimum, beats the long pull-up} 2070 644 0 0 0.2 0.2 {}
N 2060 560 2240 560 {lab=boot46_a}
C {devices/lab_wire.sym} 2200 560 0 0 {name=l113 sig_type=std_logic lab=boot46_a}
N 2260 460 2240 460 {lab=boot46_a}
N 2240 460 2240 560 {lab=boot46_a}
N 2240 560 2240 620 {lab=boot46_a}
N 2240 620 2260 620 {lab=boot46_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 460 0 0 {name=Mb46_po L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2300 460 2300 430 {lab=vboot}
N 2300 430 2300 410 {lab=vboot}
C {devices/lab_pin.sym} 2300 410 0 1 {name=l114 sig_type=std_logic lab=vboot}
T {minimum, switch gates are small} 2310 484 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 620 0 0 {name=Mb46_no L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2300 620 2300 650 {lab=vss}
N 2300 650 2300 670 {lab=vss}
C {devices/lab_pin.sym} 2300 670 2 0 {name=l115 sig_type=std_logic lab=vss}
T {minimum, switch gates are small} 2310 644 0 0 0.2 0.2 {}
N 2300 490 2300 540 {lab=gate_s46}
N 2300 540 2300 590 {lab=gate_s46}
N 2300 540 2440 540 {lab=gate_s46}
N 2440 540 2520 540 {lab=gate_s46}
C {devices/lab_pin.sym} 2520 540 0 1 {name=l116 sig_type=std_logic lab=gate_s46}
C {devices/capa.sym} 2440 570 0 0 {name=Cw_gs46 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2440 600 2 0 {name=l117 sig_type=std_logic lab=vss}
T {wire load} 2510 551 0 0 0.2 0.2 {}

T {S8 gate} 1660 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 820 0 1 {name=Mb8_pb L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1780 820 1780 790 {lab=vboot}
N 1780 790 1780 770 {lab=vboot}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l118 sig_type=std_logic lab=vboot}
T {long L, weak latch} 1770 844 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 820 0 0 {name=Mb8_pa L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2060 820 2060 790 {lab=vboot}
N 2060 790 2060 770 {lab=vboot}
C {devices/lab_pin.sym} 2060 770 0 1 {name=l119 sig_type=std_logic lab=vboot}
T {long L, weak latch} 2070 844 0 0 0.2 0.2 {}
N 1780 850 1780 900 {lab=boot8_b}
N 1780 900 1780 930 {lab=boot8_b}
N 1780 930 1780 950 {lab=boot8_b}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l120 sig_type=std_logic lab=boot8_b}
N 2060 850 2060 880 {lab=boot8_a}
N 2060 880 2060 920 {lab=boot8_a}
N 2060 920 2060 950 {lab=boot8_a}
N 1820 820 1820 880 {lab=boot8_a}
N 1820 880 2060 880 {lab=boot8_a}
N 2020 820 2020 900 {lab=boot8_b}
N 2020 900 1780 900 {lab=boot8_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 980 0 0 {name=Mb8_nb L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1780 980 1780 1010 {lab=vss}
N 1780 1010 1780 1030 {lab=vss}
C {devices/lab_pin.sym} 1780 1030 2 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l122 sig_type=std_logic lab=gate_s9}
T {minimum, beats the long pull-up} 1790 1004 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 980 0 0 {name=Mb8_na L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2060 980 2170 980 {lab=vss}
C {devices/lab_pin.sym} 2170 980 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 980 0 0 {name=l124 sig_type=std_logic lab=series}
T {minimum, beats the long pull-up} 2070 1004 0 0 0.2 0.2 {}
N 2060 1010 2060 1040 {lab=boot8_stack}
N 2060 1040 2060 1070 {lab=boot8_stack}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=l125 sig_type=std_logic lab=boot8_stack}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 1100 0 0 {name=Mb8_ns L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2060 1100 2060 1130 {lab=vss}
N 2060 1130 2060 1150 {lab=vss}
C {devices/lab_pin.sym} 2060 1150 2 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l127 sig_type=std_logic lab=div3_n}
T {divide-by-two only} 2070 1124 0 0 0.2 0.2 {}
N 2060 920 2240 920 {lab=boot8_a}
C {devices/lab_wire.sym} 2200 920 0 0 {name=l128 sig_type=std_logic lab=boot8_a}
N 2260 820 2240 820 {lab=boot8_a}
N 2240 820 2240 920 {lab=boot8_a}
N 2240 920 2240 980 {lab=boot8_a}
N 2240 980 2260 980 {lab=boot8_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 820 0 0 {name=Mb8_po L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2300 820 2300 790 {lab=vboot}
N 2300 790 2300 770 {lab=vboot}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l129 sig_type=std_logic lab=vboot}
T {minimum, switch gates are small} 2310 844 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 980 0 0 {name=Mb8_no L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2300 980 2300 1010 {lab=vss}
N 2300 1010 2300 1030 {lab=vss}
C {devices/lab_pin.sym} 2300 1030 2 0 {name=l130 sig_type=std_logic lab=vss}
T {minimum, switch gates are small} 2310 1004 0 0 0.2 0.2 {}
N 2300 850 2300 900 {lab=gate_s8}
N 2300 900 2300 950 {lab=gate_s8}
N 2300 900 2440 900 {lab=gate_s8}
N 2440 900 2520 900 {lab=gate_s8}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l131 sig_type=std_logic lab=gate_s8}
C {devices/capa.sym} 2440 930 0 0 {name=Cw_gs8 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2440 960 2 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load} 2510 911 0 0 0.2 0.2 {}
