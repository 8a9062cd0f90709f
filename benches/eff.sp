luvran efficiency at 3.3 V and 10 uA
.include harness.sp
.param vdd=3.3 iload=10u

vsupply supply 0 {vdd}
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
save v(vout) v(supply) i(vsupply) i(vmeter) v(xh.xdut.xcore.ph0) v(xh.xdut.xcore.vring)
tran 10n 120u 0 50n
let vout = v(vout)
let iin = -i(vsupply)
let pin = v(supply) * iin
let pout = v(vout) * i(vmeter)
let phase = v(xh.xdut.xcore.ph0)
let vring = v(xh.xdut.xcore.vring)
wrdata eff.dat vout iin pin pout phase vring
.endc
.end
