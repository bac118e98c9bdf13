* vco_core: complementary cross-coupled LC core with a mirrored PMOS tail
.subckt vco_core tp tn ibp vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* tail mirror
* At rest the tail has only 0.03 V (cold) to 0.27 V (ff) across it and sits in triode,
* so its width sets the start-up current where headroom is short. Both devices are
* twice the first cut's width at the same ratio, which lowers the tail's on-resistance.
xmd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 ; 100 uA reference from bias, 8 um fingers as in the tail
xmt top ibp vdd vdd sky130_fd_pr__pfet_01v8 w=848 l=0.5 nf=106 ad=124.12 as=124.12 pd=887.03 ps=887.03 ; 1:26.5, 2.4 mA at rest at tt, 0.8 mA at the cold corner

* PMOS pair
xmp1 tp tn top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6 ; 150 um keeps Vsg low at rest for the tail's headroom, and wider adds more tank capacitance than the bank can give back
xmp2 tn tp top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6

* NMOS pair
* The pair is lvt because at ss, -40 C, 1.71 V the two pairs' gate drives leave the tail
* almost no voltage, and the standard NMOS gave a start-up margin of only 1.26 there.
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9 ; lvt frees about 50 mV of the stack at the cold corner, same capacitance as the standard device
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_ibp ibp vss 5f ; wire estimate, 50 um

.ends vco_core
