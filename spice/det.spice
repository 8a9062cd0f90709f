* Input detectors
.include ../build/cells/det_string.spice
.include ../build/cells/comp.spice

.subckt det vin vss vref vbn vbp in_ok in_hi
xstring vin vss tap_on tap_hi det_string
xon vin vss tap_on vref vbp vbn in_ok comp
xhi vin vss tap_hi vref vbp vbn in_hi comp
.ends
