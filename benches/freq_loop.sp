luvran frequency loop alone, small load step with the linear branch held off
.include harness.sp
.param vdd=3.3

vsupply supply 0 {vdd}
xh supply vout supply 0 lin_flag in_ok in_hi harness
vmeter vout load 0
iload load 0 pwl(0 8u 100u 8u 101u 9u)
rload load 0 1g
cload load 0 1p

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save v(xh.xdut.ctl)
tran 10n 250u 0 50n
let ctl = v(xh.xdut.ctl)
wrdata freq_loop.dat ctl
.endc
.end
