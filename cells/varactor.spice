* varactor: sectioned accumulation MOS varactors, AC-coupled, wells on vctrl
.subckt varactor tp tn vctrl vdd vss

* gate bias ladder, 24 equal xhigh_po units from vdd, about 1 uA
xrl24 vdd lad23 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl23 lad23 lad22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl22 lad22 lad21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl21 lad21 lad20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl20 lad20 lad19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl19 lad19 lad18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl18 lad18 lad17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl17 lad17 lad16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl16 lad16 lad15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
xrl15 lad15 lad14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5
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
xrl1 lad1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.5

* tap filters
xcd1 lad23 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd2 lad18 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd3 lad14 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcd4 lad9 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sections
* A section's C-V step sits near vctrl = tap - 0.2 V, and the tank swing on its
* gates spreads the step over about 0.5 V. Taps at 23, 18, 14 and 9 twenty-fourths
* of vdd, with larger end sections, hold the slope even from 0.4 V to vdd - 0.4 V.
* Units are hvt w=2 l=0.25, the best Q of the geometries tried (17 or more at 4 GHz).
* Each coupling MIM is 2.4x its section's largest varactor capacitance.

* section 1, gates at 23/24 of vdd
xcp1 tp gp1 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xrp1 lad23 gp1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 21 kohm, no load on the tank
xvp1 gp1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=33
xcn1 tn gn1 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xrn1 lad23 gn1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn1 gn1 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=33

* section 2, gates at 18/24 of vdd
xcp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46
xrp2 lad18 gp2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp2 gp2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=25
xcn2 tn gn2 sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46
xrn2 lad18 gn2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn2 gn2 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=25

* section 3, gates at 14/24 of vdd
xcp3 tp gp3 sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46
xrp3 lad14 gp3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp3 gp3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=25
xcn3 tn gn3 sky130_fd_pr__cap_mim_m3_1 w=12.46 l=12.46
xrn3 lad14 gn3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn3 gn3 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=25

* section 4, gates at 9/24 of vdd
xcp4 tp gp4 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xrp4 lad9 gp4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvp4 gp4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=33
xcn4 tn gn4 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xrn4 lad9 gn4 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvn4 gn4 vctrl vss sky130_fd_pr__cap_var_hvt w=2 l=0.25 vm=33

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_vctrl vctrl vss 3f ; wire estimate, 30 um

.ends varactor
