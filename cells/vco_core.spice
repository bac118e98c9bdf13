* vco_core: complementary cross-coupled LC core with a mirrored PMOS tail
.subckt vco_core tp tn ibp vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* tail mirror
* L = 0.5 so the 1:25 ratio holds (2.3 mA) with only 0.35 to 0.45 V across the tail
xmd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmt top ibp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=50 ad=59.16 as=59.16 pd=422.8 ps=422.8

* PMOS pair, wide to leave the tail its headroom
xmp1 tp tn top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6
xmp2 tn tp top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6

* NMOS pair, start-up margin 3.3 in band 15
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_ibp ibp vss 5f ; wire estimate, 50 um

.ends vco_core
