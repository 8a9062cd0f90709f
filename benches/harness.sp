* luvran with the surroundings that every whole-circuit bench gives it
.include ../spice/luvran.spice

* Cell through its internal resistance and board decoupling; bias current drawn
* from the cell through a mirror output of finite impedance; reference through
* the node's own source impedance; 100 pF of MIM on the output.
.subckt surroundings supply vin vout vref ibias lin_off lin_off_drive div_stop div_stop_drive lin_flag in_ok in_hi
rsupply supply vin 10
csupply vin 0 10n
ibias vin ibias 100n
rbias vin ibias 1g
cbias ibias 0 0.5p
vreference reference 0 0.4
rreference reference vref 50k
creference vref 0 2p
rlin_off lin_off_drive lin_off 10k
rdiv_stop div_stop_drive div_stop 10k
clin_flag lin_flag 0 1p
cin_ok in_ok 0 1p
cin_hi in_hi 0 1p
xoutput vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=55
.ends

.subckt harness supply vout lin_off_drive div_stop_drive lin_flag in_ok in_hi
xsurroundings supply vin vout vref ibias lin_off lin_off_drive div_stop div_stop_drive lin_flag in_ok in_hi surroundings
xdut vin 0 vout vref ibias lin_off div_stop lin_flag in_ok in_hi luvran
.ends
