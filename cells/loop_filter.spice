* loop_filter: passive third order, Rz-Cz and Cp on the pump output, R3-C3 to vctrl
.subckt loop_filter in vctrl vss
* Centred on the measured gains: pump 0.244 fC/ps (an effective 244 uA), Kvco 164 MHz/V, N 32.
* The varactor wells put 0.92 pF on vctrl at the lock point (six-section varactor, tt), and
* the pump output adds 0.06 pF on in. Rz, R3 and the bias reference resistor are the same
* res_high_po, w = 1.41, so Icp*Rz does not follow the sheet resistance.

* Rz 10.43 kohm, sets the crossover at 2.0 MHz
xrz in nz vss sky130_fd_pr__res_high_po w=1.41 l=44.1

* Cz 33.1 pF, 16 tiles, zero at 0.46 MHz for 63 deg
xcz1 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz2 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz3 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz4 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz5 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz6 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz7 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz8 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz9 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz10 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz11 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz12 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz13 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz14 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz15 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcz16 nz vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Cp 0.2 pF; the varactor behind R3 already does most of its work at the crossover
xcp in vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* R3 4.5 kohm, C3 0.2 pF; with the varactor the third pole sits near 30 MHz
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=18.33
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* wire loads
cw_in in vss 10f ; wire estimate, 100 um
cw_vctrl vctrl vss 15f ; wire estimate, 150 um to the varactor
.ends loop_filter
