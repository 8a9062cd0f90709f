luvran skip comparator trip point, output ramped slowly through the feedback string
.include ../spice/luvran.spice
.param vdd=3.3

* power-up in 10 us, then the output ramps up and down through the skip
* threshold at 1 mV/us with the divider stopped
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 10
ibias vin ibias 100n
rbias vin ibias 1g
vreference reference 0 0.4
rreference reference vref 50k
creference vref 0 2p
xbias vin 0 ibias vbn vbp bias

voutput drive 0 pwl(0 0 10u 0.70 40u 0.70 280u 0.94 520u 0.70)
routput drive vout 1k
xfb vout 0 tap_skip tap_osc tap_sag tap_lin tap_boost fb_string
xosc vin 0 vbn vbp vref tap_osc tap_skip tap_sag 0 ctl vring ph0 ph1 ph2 osc
xps vin 0 vout vring ph0 ph1 ph2 0 0 power_stage

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xosc.skip_n) v(vring)
tran 50n 520u 0 200n uic
let vout = v(vout)
let skip = v(xosc.skip_n) / v(vring)
wrdata skip_trip.dat vout skip
.endc
.end
