luvran output through an input ramp 1.8-3.6-1.8 V at 0.04 V/us
.include harness.sp
.param iload=10u

* start-up at 1.8 V, then 45 us up and 45 us down from 150 us
vsupply supply 0 pwl(0 0 10u 1.8 150u 1.8 195u 3.6 240u 1.8)
xh supply vout 0 0 lin_flag in_ok in_hi harness
vmeter vout load 0
* load current sink, which needs some output voltage to draw its current
bload load 0 i = {iload} * max(0, 1 - exp(-v(load) / 50m))
rload load 0 1g
cload load 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 270u 0 50n uic
let vout = v(vout)
wrdata ramp.dat vout
.endc
.end
