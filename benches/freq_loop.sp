luvran frequency loop alone, small load step with the linear branch held off
.include harness.sp
.param vdd=3.3

vsupply supply 0 {vdd}
xh supply vout supply 0 lin_flag in_ok in_hi harness
vmeter vout load 0
* load current sink, which needs some output voltage to draw its current
bload load 0 i = (8u + 1u * min(max((time - 60u) / 1u, 0), 1)) * max(0, 1 - exp(-v(load) / 50m))
rload load 0 1g
cload load 0 1p

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.xcore.ctl)
tran 10n 210u 0 50n
let ctl = v(xh.xdut.xcore.ctl)
wrdata freq_loop.dat ctl
.endc
.end
