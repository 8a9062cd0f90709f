luvran start-up at 3.3 V with amplifier offsets that raise the linear set point above the sag threshold
.include harness.sp
.param vdd=3.3 iload=10u

vsupply supply 0 pwl(0 0 10u {vdd})
xsurroundings supply vin vout vref ibias lin_off 0 div_stop 0 lin_flag in_ok in_hi surroundings
xcore vin 0 vout vref ibias lin_off div_stop lin_flag in_ok in_hi
+ tap_skip tap_osc tap_sag tap_lin tap_boost tap_skip tap_osc sag_in lin_in tap_boost luvran_core

* offsets of 5 mV, the size the table allows: linear set point 0.779 V, sag threshold 0.774 V
vlin_offset lin_in tap_lin -5m
vsag_offset sag_in tap_sag 5m

vmeter vout load 0
* load current sink, which needs some output voltage to draw its current
bload load 0 i = {iload} * max(0, 1 - exp(-v(load) / 50m))
rload load 0 1g
cload load 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(lin_flag) @m.xcore.xlin.xmp.msky130_fd_pr__nfet_05v0_nvt[id]
tran 10n 150u 0 50n uic
let flag = v(lin_flag)
let pass = @m.xcore.xlin.xmp.msky130_fd_pr__nfet_05v0_nvt[id]
wrdata startup_offsets.dat flag pass
.endc
.end
