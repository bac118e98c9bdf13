* vco_core: complementary cross-coupled LC core with a mirrored PMOS tail
.subckt vco_core tp tn ibp vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* tail mirror
* L = 0.5 so the mirror ratio holds with only 0.35 to 0.5 V across the tail
xmd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmt top ibp vdd vdd sky130_fd_pr__pfet_01v8 w=424 l=0.5 nf=53 ad=62.64 as=62.64 pd=447.7 ps=447.7 ; 1:26.5, 2.5 mA at tt, about 1.0 V peak in band 15 at ss

* PMOS pair, wide to leave the tail its headroom
xmp1 tp tn top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6
xmp2 tn tp top vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=20 ad=22.84 as=22.84 pd=163.6 ps=163.6

* NMOS pair, start-up margin 2.6 in band 15 at ss
xmn1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9
xmn2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14.79 as=14.79 pd=106.9 ps=106.9

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_ibp ibp vss 5f ; wire estimate, 50 um

.ends vco_core
