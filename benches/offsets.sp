luvran amplifier offsets, both amplifiers as followers at 0.4 V
.include ../spice/luvran.spice
.param vdd=3.3

vsupply supply 0 {vdd}
rsupply supply vin 10
ibias vin ibias 100n
rbias vin ibias 1g
vreference reference 0 0.4
rreference reference vref 50k
creference vref 0 2p
xbias vin 0 ibias vbn vbp bias

* control amplifier: tap_osc tied to its own output; skip and sag held idle
vidle_high idle_high 0 0.5
ridle_high idle_high tap_sag 100k
vidle_low idle_low 0 0.3
ridle_low idle_low tap_skip 100k
vrun enable 0 {vdd}
rrun enable run 10k
xosc vin 0 vbn vbp vref ctl tap_skip tap_sag run ctl vring ph0 ph1 ph2 osc

* linear branch: tap_lin tied to the follower's output; boost held idle
rboost idle_high tap_boost 100k
xlin vin 0 lin vref lin tap_boost vbn vbp 0 lin_flag lin
clin lin 0 100p
iload lin 0 10u
clin_flag lin_flag 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(ctl) v(lin)
tran 10n 200u 0 100n
let vref = v(vref)
let ctl = v(ctl)
let lin = v(lin)
wrdata offsets.dat vref ctl lin
.endc
.end
