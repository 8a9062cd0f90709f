luvran linear loop gain with the divider stopped
.include ../spice/luvran.spice
.param vdd=3.3 iload=10u

* the divider's blocks are present but stopped, so only their loading counts
vsupply supply 0 {vdd}
rsupply supply vin 10
ibias vin ibias 100n
rbias vin ibias 1g
vreference reference 0 0.4
rreference reference vref 50k
creference vref 0 2p
xbias vin 0 ibias vbn vbp bias
xfb vout 0 tap_skip tap_osc tap_sag tap_return tap_boost fb_string
xlin vin 0 vout vref tap_inject tap_boost vbn vbp 0 lin_flag lin
xps vin 0 vout 0 0 0 0 0 0 power_stage
xcap vout 0 out_cap
xoutput vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
clin_flag lin_flag 0 1p
iload vout 0 {iload}
rload vout 0 1g

* loop broken at the amplifier input: closed for DC, open for AC
lbreak tap_return tap_inject 1e9
cinject inject tap_inject 1
vinject inject 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 10 10meg
let gain = -v(tap_return) / v(tap_inject)
let real = real(gain)
let imaginary = imag(gain)
wrdata lin_loop.dat real imaginary
.endc
.end
