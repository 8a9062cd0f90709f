luvran oscillator start with the control at its floor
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

* output held between the sag and skip thresholds, so neither fires
vhold hold 0 0.792
rhold hold vout 1k
xfb vout 0 tap_skip tap_osc tap_sag tap_lin tap_boost fb_string
vrun enable 0 pwl(0 0 5u 0 5.05u {vdd})
rrun enable run 10k
xosc vin 0 vbn vbp vref tap_osc tap_skip tap_sag run ctl vring ph0 ph1 ph2 osc
xps vin 0 vout vring ph0 ph1 ph2 0 0 power_stage

.ic v(ctl)=0

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(run) v(vring) v(ph0) v(ph1) v(ph2)
tran 10n 40u 0 20n
let run = v(run) / v(vin)
let vring = v(vring)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
wrdata osc_start.dat run vring ph0 ph1 ph2
.endc
.end
