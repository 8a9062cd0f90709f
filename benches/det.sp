luvran input detectors on a slow triangle, and the ratio pair on a 0.04 V/us ramp
.include ../spice/det.spice
.include ../build/cells/bias.spice
.param vdd=3.3

vreference reference 0 0.4
rreference reference vref 50k
creference vref 0 2p

* slow triangle, about 2 mV/us, up to the corner's input where that is higher
vslow slow 0 pwl(0 1.3 1.05m {max(vdd, 3.4)} 2.1m 1.3)
rslow slow vin 10
ibias vin ibias 100n
rbias vin ibias 1g
xbias vin 0 ibias vbn vbp bias
xdet vin 0 vref vbn vbp in_ok in_hi det
cin_ok in_ok 0 1p
cin_hi in_hi 0 1p

* line ramp rate through the ratio thresholds
vfast fast 0 pwl(0 2.4 10u 2.4 35u 3.4 60u 2.4)
rfast fast vin_fast 10
ibias_fast vin_fast ibias_fast 100n
rbias_fast vin_fast ibias_fast 1g
xbias_fast vin_fast 0 ibias_fast vbn_fast vbp_fast bias
xdet_fast vin_fast 0 vref vbn_fast vbp_fast in_ok_fast in_hi_fast det
cin_ok_fast in_ok_fast 0 1p
cin_hi_fast in_hi_fast 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(vin_fast) v(in_hi_fast)
tran 20n 60u 0 20n
let vin = v(vin_fast)
let hi = v(in_hi_fast) / v(vin_fast)
wrdata det_fast.dat vin hi
save v(vin) v(in_ok) v(in_hi)
tran 100n 2.1m 0 1u
let vin = v(vin)
let ok = v(in_ok) / v(vin)
let hi = v(in_hi) / v(vin)
wrdata det.dat vin ok hi
.endc
.end
