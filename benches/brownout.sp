luvran restart after the input falls from 3.3 V to 1.2 V for 30 us
.include harness.sp
.param iload=10u

* steady state at 3.3 V, down to 1.2 V in 5 us from 30 us, 30 us there, back in 5 us
vsupply supply 0 pwl(0 3.3 30u 3.3 35u 1.2 65u 1.2 70u 3.3)
xh supply vout 0 0 lin_flag in_ok in_hi harness
vmeter vout load 0
* load current sink, which needs some output voltage to draw its current
bload load 0 i = {iload} * max(0, 1 - exp(-v(load) / 50m))
rload load 0 1g
cload load 0 1p

.include steady_state.ic

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 130u 0 50n
let vout = v(vout)
wrdata brownout.dat vout
.endc
.end
