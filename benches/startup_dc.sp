luvran start-up from a 10 us input step, from the operating point at zero input
.include harness.sp
.param vdd=3.3 iload=10u

vsupply supply 0 pwl(0 0 10u {vdd})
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
tran 10n 70u 0 50n
let vout = v(vout)
wrdata startup_dc.dat vout
.endc
.end
