* a loop filter as the cell netlist holds it
.subckt loop_filter in vctrl vss
xrz in rz_mid vss sky130_fd_pr__res_high_po w=1 l=20
xrz2 rz_mid nz vss sky130_fd_pr__res_high_po w=1 l=20
xcz nz vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcp in vss sky130_fd_pr__cap_mim_m3_1 w=20
+ l=20
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1 l=10
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends loop_filter
