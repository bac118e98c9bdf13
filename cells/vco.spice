* vco: LC oscillator parent, coil, core, varactor and band bank
.subckt vco tp tn vctrl g3 g2 g1 g0 ds3 ds2 ds1 ds0 ibp vdd vss

xcoil tp tn vss coil
xcore tp tn ibp vdd vss vco_core
xvar tp tn vctrl vdd vss varactor
xbank tp tn g3 g2 g1 g0 ds3 ds2 ds1 ds0 vdd vss bank

* wire estimates
cw_tp tp vss 10f ; wire estimate, tank bus 100 um
cw_tn tn vss 10f ; wire estimate, tank bus 100 um
cw_vctrl vctrl vss 5f ; wire estimate, 50 um
cw_ibp ibp vss 5f ; wire estimate, 50 um
cw_g3 g3 vss 3f ; wire estimate, 30 um
cw_g2 g2 vss 3f ; wire estimate, 30 um
cw_g1 g1 vss 3f ; wire estimate, 30 um
cw_g0 g0 vss 3f ; wire estimate, 30 um
cw_ds3 ds3 vss 3f ; wire estimate, 30 um
cw_ds2 ds2 vss 3f ; wire estimate, 30 um
cw_ds1 ds1 vss 3f ; wire estimate, 30 um
cw_ds0 ds0 vss 3f ; wire estimate, 30 um

* bank bias start
* The kit's poly resistors have a quadratic voltage coefficient, so the bank's divider also
* solves with voff and von near 100 V, where their currents vanish. At tt, -40 C a plain
* operating point landed there. The hint starts Newton near the real levels.
.nodeset v(xbank.voff)=0.65 v(xbank.von)=0.08

.ends vco
