* varactor: sectioned accumulation MOS varactors, AC-coupled, wells on vctrl
.subckt varactor tp tn vctrl vdd vss

* gate bias ladder
* The ladder stands on a diode-connected lvt PMOS whose voltage falls 1.8 mV/K, so each
* tap falls with temperature in proportion to its distance from vdd. The core's PMOS pair
* gains about 33 fF of large-signal capacitance from -40 to 125 C, and the falling taps
* take back as much varactor capacitance near vmid.
xdb lbot vss vss lbot sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion at 4.5 uA for the steepest slope, 0.48 V at 27 C
xrl15 vdd lad14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5 ; 18 kohm units, 4.5 uA, taps every third unit
xrl14 lad14 lad13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl13 lad13 lad12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl12 lad12 lad11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl11 lad11 lad10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl10 lad10 lad9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl9 lad9 lad8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl8 lad8 lad7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl7 lad7 lad6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl6 lad6 lad5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl5 lad5 lad4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl4 lad4 lad3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl3 lad3 lad2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl2 lad2 lad1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl1 lad1 lbot vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5

* tap filters
xcd1 lbot vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd2 lad3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd3 lad6 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd4 lad9 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd5 lad12 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sections
* Six sections with taps evenly spaced from lbot to vdd put a C-V step every 0.25 V
* from about 0.3 V to 1.6 V, so the slope stays even over the window while the kit's
* process corners move every step by 0.074 V and the supply moves the upper taps.
* The end sections are larger because they have a neighbour on one side only.
* Units are hvt w=2 l=0.25, the best Q of the geometries tried (17 or more at 4 GHz).
* Each coupling MIM is 2.4x its section's largest varactor capacitance.

* section 1, gates on lbot
xcp1 tp gp1 sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47
xrp1 lbot gp1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kohm, no load on the tank
xvp1 gp1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=38 ; larger end section, holds the slope at 0.4 V in the ff corner
xcn1 tn gn1 sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47
xrn1 lbot gn1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn1 gn1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=38

* section 2, gates at lad3
xcp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp2 lad3 gp2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp2 gp2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19 ; 19 units in each middle section, for Kvco near 164 MHz/V at the lock point
xcn2 tn gn2 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn2 lad3 gn2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn2 gn2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 3, gates at lad6
xcp3 tp gp3 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp3 lad6 gp3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp3 gp3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn3 tn gn3 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn3 lad6 gn3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn3 gn3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 4, gates at lad9
xcp4 tp gp4 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp4 lad9 gp4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp4 gp4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn4 tn gn4 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn4 lad9 gn4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn4 gn4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 5, gates at lad12
xcp5 tp gp5 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrp5 lad12 gp5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp5 gp5 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19
xcn5 tn gn5 sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
xrn5 lad12 gn5 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn5 gn5 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=19

* section 6, gates on vdd through their resistors
xcp6 tp gp6 sky130_fd_pr__cap_mim_m3_1 w=13.26 l=13.26
xrp6 vdd gp6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp6 gp6 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=28 ; larger end section, holds the slope at the top of the window at ss
xcn6 tn gn6 sky130_fd_pr__cap_mim_m3_1 w=13.26 l=13.26
xrn6 vdd gn6 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn6 gn6 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=28

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_vctrl vctrl vss 3f ; wire estimate, 30 um

.ends varactor
