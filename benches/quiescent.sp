luvran input current with no load
.include harness.sp
.param vdd=3.3

vsupply supply 0 {vdd}
xh supply vout 0 0 lin_flag in_ok in_hi harness

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 10n 250u 0 100n
let iin = -i(vsupply)
wrdata quiescent.dat iin
.endc
.end
