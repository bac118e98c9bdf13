* a loop filter with kit devices, a continuation line and plain wire capacitors
.subckt loop_filter pump_out vc gnd
xrz pump_out nz gnd sky130_fd_pr__res_high_po w=1.41 l=62.4
xcz1 nz gnd sky130_fd_pr__cap_mim_m3_1 w=29.15
+ l=29.15
xr3 pump_out vc gnd sky130_fd_pr__res_high_po w=1.41 l=50.9
xc3 vc gnd sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
cw_in pump_out gnd 10f ; wire estimate
cw_vctrl vc gnd 15f
.ends loop_filter
