luvran output through an input ramp 1.8-3.6-1.8 V at 0.04 V/us
.include harness.sp
.param iload=10u

* steady state at 1.8 V, then 45 us up and 45 us down from 40 us
vsupply supply 0 pwl(0 1.8 40u 1.8 85u 3.6 130u 1.8)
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
tran 10n 160u 0 50n
let vout = v(vout)
wrdata ramp.dat vout
.endc
.end
