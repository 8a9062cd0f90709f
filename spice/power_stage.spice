* luvran power stage, three interleaved series-parallel units and the vboot pump
.include ../build/cells/flying_cell.spice
.include ../build/cells/unit_driver.spice
.include ../build/cells/vboot_pump.spice

.subckt power_stage vin vss vout vring ph0 ph1 ph2 run div3
xunit0 vin vss vboot vring ph0 run div3 gate_s1_0 gate_s2_0 gate_s3_0 gate_s46_0 gate_s57_0
+ gate_s8_0 gate_s9_0 request_0 request_n_0 unit_driver
xunit1 vin vss vboot vring ph1 run div3 gate_s1_1 gate_s2_1 gate_s3_1 gate_s46_1 gate_s57_1
+ gate_s8_1 gate_s9_1 request_1 request_n_1 unit_driver
xunit2 vin vss vboot vring ph2 run div3 gate_s1_2 gate_s2_2 gate_s3_2 gate_s46_2 gate_s57_2
+ gate_s8_2 gate_s9_2 request_2 request_n_2 unit_driver

xcell0 vin vss vout gate_s1_0 gate_s2_0 gate_s3_0 gate_s46_0 gate_s57_0 gate_s8_0 gate_s9_0 flying_cell
xcell1 vin vss vout gate_s1_1 gate_s2_1 gate_s3_1 gate_s46_1 gate_s57_1 gate_s8_1 gate_s9_1 flying_cell
xcell2 vin vss vout gate_s1_2 gate_s2_2 gate_s3_2 gate_s46_2 gate_s57_2 gate_s8_2 gate_s9_2 flying_cell

xpump vin vss vout vboot request_0 request_n_0 vboot_pump
.ends
