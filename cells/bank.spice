* bank: four binary switched-MIM cells with separate gate and drain/source control
.subckt bank tp tn g3 g2 g1 g0 ds3 ds2 ds1 ds0 vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* fixed tank capacitance
* The core, varactor and coil leave the tank short of the 0.63 pF that puts band 0
* at 4.45 GHz, so the rest is placed here as one loss-free MIM across the tank.
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=7.30 l=7.30

* bit 3, 8 LSB
* The weak pair on each switch terminal is an inverter on ds3. With ds3 low it holds
* the terminals at vdd, so the junctions are reverse biased and the switch is hard
* off. ds3 goes high 128 ns before g3 so the terminals are at ground before the
* gate rises, and the switch never sits half on across the tank.
xcp3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86
xcn3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86
xsw3 dp3 sg3 dn3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=19.14 as=19.14 pd=141.6 ps=141.6 ; Q_on about 32 at 4 GHz
xwup3 dp3 ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, bank Q 109 with every cell off
xwdp3 dp3 ds3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; terminals at 0.1 V 128 ns after ds3 rises
xwun3 dn3 ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn3 dn3 ds3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p3 sg3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45 ; inv_4 size for the 0.2 pF switch gate
xi2n3 sg3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.4713 as=0.4713 pd=4.7 ps=4.7

* bit 2, 4 LSB
xcp2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46
xcn2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46

xsw2 dp2 sg2 dn2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93
xwup2 dp2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdp2 dp2 ds2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun2 dn2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn2 dn2 ds2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p2 sg2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
xi2n2 sg2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.2828 as=0.2828 pd=2.82 ps=2.82

* bit 1, 2 LSB
xcp1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcn1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35

xsw1 dp1 sg1 dn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xwup1 dp1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdp1 dp1 ds1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun1 dn1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn1 dn1 ds1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p1 sg1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n1 sg1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* bit 0, 1 LSB
xcp0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=5.16 l=5.16
xcn0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=5.16 l=5.16

xsw0 dp0 sg0 dn0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xwup0 dp0 ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdp0 dp0 ds0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun0 dn0 ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn0 dn0 ds0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p0 sg0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n0 sg0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* wire estimates
cw_tp tp vss 4f ; wire estimate, 40 um
cw_tn tn vss 4f ; wire estimate, 40 um
cw_g3 g3 vss 2f ; wire estimate, 20 um
cw_ds3 ds3 vss 2f ; wire estimate, 20 um
cw_g2 g2 vss 2f ; wire estimate, 20 um
cw_ds2 ds2 vss 2f ; wire estimate, 20 um
cw_g1 g1 vss 2f ; wire estimate, 20 um
cw_ds1 ds1 vss 2f ; wire estimate, 20 um
cw_g0 g0 vss 2f ; wire estimate, 20 um
cw_ds0 ds0 vss 2f ; wire estimate, 20 um

.ends bank
