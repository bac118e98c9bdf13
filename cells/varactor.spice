* varactor: sectioned accumulation MOS varactors, AC-coupled, wells on vctrl, and a drift section
.subckt varactor tp tn vctrl vdd vss

* gate bias ladder
* The taps are fixed fractions of vdd, set by segment lengths of one resistor kind, so the
* spacing of the C-V steps follows neither temperature nor the resistor corner. The window
* and vmid follow vdd as well, so the steps keep their place in the window.
xrl1 vss lad1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 ; 0.187 vdd, 270 kohm string of 15 units, 6.7 uA
xrl2 lad1 lad2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.5 ; 0.147 vdd a step
xrl3 lad2 lad3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.5
xrl4 lad3 lad4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.5
xrl5 lad4 lad5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.5
xrl6 lad5 lad6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.5
xrl7 lad6 vdd vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 ; top tap at 0.92 vdd keeps the gate within 2.0 V of the well

* temperature bias
* Two diode-connected lvt PMOS in weak inversion, stacked, fall 2.9 mV/K, from 1.15 V at
* -40 C to 0.67 V at 125 C. They bias the drift section alone.
xrt vdd tdrift vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; 180 kohm, about 5 uA
xdt1 tdrift tdiode tdiode tdrift sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion for the steepest slope
xdt2 tdiode vss vss tdiode sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tap filters
xcd1 lad1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd2 lad2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd3 lad3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd4 lad4 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd5 lad5 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd6 lad6 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd7 tdrift vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sections
* Six sections with taps evenly spaced from lad1 to lad6 put a C-V step every 0.26 V
* from about 0.15 V to 1.45 V at 1.8 V, so the slope stays even over the window while the
* kit's process corners move every step by 0.074 V.
* The end sections are larger because they have a neighbour on one side only.
* Units are hvt w=2 l=0.25, the best Q of the geometries tried (17 or more at 4 GHz).
* Each coupling MIM is 2.4x its section's largest varactor capacitance.

* section 1, gates at lad1
xcp1 tp gp1 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xrp1 lad1 gp1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kohm, no load on the tank
xvp1 gp1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=32 ; larger end section, holds the slope at 0.4 V in the ff corner
xcn1 tn gn1 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
xrn1 lad1 gn1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn1 gn1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=32

* section 2, gates at lad2
xcp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp2 lad2 gp2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp2 gp2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19 ; 19 units in each middle section, for Kvco near 164 MHz/V at the lock point
xcn2 tn gn2 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn2 lad2 gn2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn2 gn2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 3, gates at lad3
xcp3 tp gp3 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp3 lad3 gp3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp3 gp3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn3 tn gn3 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn3 lad3 gn3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn3 gn3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 4, gates at lad4
xcp4 tp gp4 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp4 lad4 gp4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp4 gp4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn4 tn gn4 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn4 lad4 gn4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn4 gn4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 5, gates at lad5
xcp5 tp gp5 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp5 lad5 gp5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp5 gp5 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn5 tn gn5 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn5 lad5 gn5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn5 gn5 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 6, gates at lad6
xcp6 tp gp6 sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xrp6 lad6 gp6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp6 gp6 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=34 ; largest section, holds the slope at the top of the window at 1.71 V
xcn6 tn gn6 sky130_fd_pr__cap_mim_m3_1 w=14.64 l=14.64
xrn6 lad6 gn6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn6 gn6 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=34

* drift section, gates on the temperature bias, wells on lad3
* The core's PMOS pair adds about 33 fF from -40 to 125 C. This section gives back as much:
* its gates fall with temperature against wells that do not, and vctrl does not reach it,
* so it moves the band without changing Kvco. The gates sit near the middle of the C-V
* step at 27 C.
xcpt tp gpt sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
xrpt tdrift gpt vss sky130_fd_pr__res_high_po w=0.35 l=20
xvpt gpt lad3 vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=14 ; sets the drift compensation, about 33 MHz at tt
xcnt tn gnt sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
xrnt tdrift gnt vss sky130_fd_pr__res_high_po w=0.35 l=20
xvnt gnt lad3 vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=14

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_vctrl vctrl vss 3f ; wire estimate, 30 um

.ends varactor
