* loop_filter: passive third order, Rz-Cz and Cp on the pump output, R3-C3 to vctrl
.subckt loop_filter in vctrl vss
* Icp 200 uA, Kvco 145 MHz/V, N 32, with 0.3 pF assumed on vctrl (varactor gates, wire)
* and 60 fF on in (pump drains, wire). Open loop computed from these values:
* crossover 2.00 MHz, phase margin 62.1 deg, zero 0.40 MHz, third pole 19.0 MHz.
* With 0.6 pF on vctrl in place of 0.3 pF: 1.94 MHz and 57.5 deg.
* Rz, R3 and the bias reference resistor are the same res_high_po, w = 1.41.

* Rz 14.65 kohm
xrz in nz vss sky130_fd_pr__res_high_po w=1.41 l=62.4

* Cz 27.2 pF, 16 tiles
xcz1 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz2 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz3 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz4 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz5 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz6 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz7 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz8 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz9 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz10 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz11 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz12 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz13 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz14 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz15 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15
xcz16 nz vss sky130_fd_pr__cap_mim_m3_1 w=29.15 l=29.15

* Cp 0.33 pF
xcp in vss sky130_fd_pr__cap_mim_m3_1 w=12.85 l=12.85

* R3 12 kohm, C3 0.40 pF
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=50.9
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* wire loads
cw_in in vss 10f ; wire estimate, 100 um
cw_vctrl vctrl vss 15f ; wire estimate, 150 um to the varactor
.ends loop_filter
