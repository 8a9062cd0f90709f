* luvran, hybrid switched-capacitor and linear regulator
.include ../build/cells/bias.spice
.include ../build/cells/mode.spice
.include ../build/cells/fb_string.spice
.include ../build/cells/osc.spice
.include power_stage.spice
.include ../build/cells/lin.spice
.include ../build/cells/out_cap.spice
.include det.spice

* The amplifier and comparator inputs are ports apart from the string's taps,
* so that benches can break the linear loop or offset an input.
.subckt luvran_core vin vss vout vref ibias lin_off div_stop lin_flag in_ok in_hi
+ tap_skip tap_osc tap_sag tap_lin tap_boost skip_in osc_in sag_in lin_in boost_in
xbias vin vss ibias vbn vbp bias
xdet vin vss vref vbn vbp in_ok in_hi det
xmode vin vss vbn vbp in_ok in_hi div_stop lin_off run div3 lin_dis mode
xfb vout vss tap_skip tap_osc tap_sag tap_lin tap_boost fb_string
xosc vin vss vbn vbp vref osc_in skip_in sag_in run ctl vring ph0 ph1 ph2 osc
xps vin vss vout vring ph0 ph1 ph2 run div3 power_stage
xlin vin vss vout vref lin_in boost_in vbn vbp lin_dis lin_flag lin
xcap vout vss out_cap

* wire loads between blocks
cw1 vref vss 40f
cw2 tap_osc vss 20f
cw3 tap_lin vss 20f
cw4 tap_skip vss 20f
cw5 tap_sag vss 20f
cw6 tap_boost vss 20f
cw7 run vss 30f
cw8 div3 vss 30f
cw9 ph0 vss 20f
cw10 ph1 vss 20f
cw11 ph2 vss 20f
cw12 vbn vss 50f
cw13 vbp vss 50f
.ends

.subckt luvran vin vss vout vref ibias lin_off div_stop lin_flag in_ok in_hi
xcore vin vss vout vref ibias lin_off div_stop lin_flag in_ok in_hi
+ tap_skip tap_osc tap_sag tap_lin tap_boost tap_skip tap_osc tap_sag tap_lin tap_boost luvran_core
.ends
