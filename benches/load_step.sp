luvran load step from 1 to 10 uA in 5 us
.include harness.sp
.param vdd=3.3

vsupply supply 0 {vdd}
xh supply vout 0 0 lin_flag in_ok in_hi harness
vmeter vout load 0
iload load 0 pwl(0 1u 60u 1u 65u 10u)
rload load 0 1g
cload load 0 1p

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 130u 0 50n
let vout = v(vout)
wrdata load_step.dat vout
.endc
.end
