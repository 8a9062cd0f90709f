luvran load step from 1 to 10 uA in 5 us
.include harness.sp
.param vdd=3.3

vsupply supply 0 {vdd}
xh supply vout 0 0 lin_flag in_ok in_hi harness
vmeter vout load 0
* load current sink, which needs some output voltage to draw its current
bload load 0 i = (1u + 9u * min(max((time - 40u) / 5u, 0), 1)) * max(0, 1 - exp(-v(load) / 50m))
rload load 0 1g
cload load 0 1p

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 110u 0 50n
let vout = v(vout)
wrdata load_step.dat vout
.endc
.end
