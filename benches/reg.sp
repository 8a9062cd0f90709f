luvran regulation at one input and load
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
save v(vout) v(supply) i(vsupply) i(vmeter) v(lin_flag)
save v(xh.xdut.xcore.ph0) v(xh.xdut.xcore.vring) v(xh.xdut.xcore.div3)
save @m.xh.xdut.xcore.xlin.xmp.msky130_fd_pr__nfet_05v0_nvt[id]
tran 10n 70u 0 50n
let vout = v(vout)
let iin = -i(vsupply)
let pin = v(supply) * iin
let pout = v(vout) * i(vmeter)
let phase = v(xh.xdut.xcore.ph0)
let vring = v(xh.xdut.xcore.vring)
let flag = v(lin_flag)
let pass = @m.xh.xdut.xcore.xlin.xmp.msky130_fd_pr__nfet_05v0_nvt[id]
let ratio = v(xh.xdut.xcore.div3) / v(supply)
wrdata reg.dat vout iin pin pout phase vring flag pass ratio
.endc
.end
