luvran at light load in divide-by-three just above its falling threshold
.include harness.sp
.param iload=1u

* from the steady state at 3.3 V down to 2.86 V between 5 and 15 us
vsupply supply 0 pwl(0 3.3 5u 3.3 15u 2.86)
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
tran 10n 90u 0 50n
let vout = v(vout)
wrdata low_range.dat vout
.endc
.end
