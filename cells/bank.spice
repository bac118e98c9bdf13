* bank: four binary switched-MIM cells with separate gate and drain/source control
.subckt bank tp tn g3 g2 g1 g0 ds3 ds2 ds1 ds0 vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* terminal bias levels
* An off terminal held at vdd rode the swing to 2.48 V at ff (2.45 V across the switch
* oxide). The terminals are held near vdd/2 instead, which leaves about 0.3 V of reverse
* bias below the swing of about 0.6 V and 0.4 V of oxide rating above it. An on terminal
* is held at von, about 90 mV, because the tank's common mode takes it 66 to 80 mV below
* its level and at ground that put 1.96 V between it and the switch gate at ff.
* Resistors of one kind hold both ratios at every corner and temperature.
xrvt vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=5 ; 28 uA, so von is 2.6 kohm and sags little while eight terminals settle onto it
xrvb voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 ; with xrvl about equal to xrvt, so voff stays at vdd/2
xrvl von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1 ; von at 0.048 vdd (90 mV at 1.89 V), where the switch keeps bank_q above 25 at ss

* fixed tank capacitance
* The rest of the tank capacitance is placed here as one loss-free MIM across the tank.
* It was sized on the schematic to set band 15 at 0.4 V and band 0 at vdd - 0.4 V about
* equally far outside 3.90 to 4.10 GHz in the ff corner, where both ends are tightest.
* The drawn bank's wiring pulls band 0 down more than band 15, so on the extraction band 0
* keeps the smaller margin at ff (111 MHz, against 301 MHz for band 15).
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94

* bit 3, 8 LSB
* The MIMs are sized so the step at 4 GHz stays near 50 MHz at ss, where half a step
* plus one count of the search must stay below 36 MHz. Bits 1 and 0 carry a few
* percent more MIM than binary, because the fixed capacitance of their weak bias devices
* and gate drivers is a larger share of a small cell.
* The weak pair on each switch terminal is an inverter on ds3 between voff and von.
* With ds3 low it holds the terminals near voff, so the junctions stay reverse biased
* and the oxide within its rating on the tank's swing of about 0.6 V. ds3 goes high
* 128 ns before g3 so the terminals are near von before the gate rises, and the
* switch never sits half on across the tank. The weak PMOS gives only about 1 nA from
* voff, so it holds an off terminal against leakage but does not lift a released one
* within the settle wait.
xcp3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82 ; 8 LSB
xcn3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82
xsw3 dp3 sg3 dn3 vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=24 ad=16.31 as=16.31 pd=119.8 ps=119.8 ; bank Q with word 1000 is 66 at tt and 40 at ss (extracted)
xwup3 dp3 ds3 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, and at vdd/2 from voff it leaves the bank's Q with every cell off near 2000 (tt, extracted)
xwdp3 dp3 ds3 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; terminals within 0.1 V of von 128 ns after ds3 rises
xwun3 dn3 ds3 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn3 dn3 ds3 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p3 sg3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=1.088 as=1.088 pd=8.95 ps=8.95 ; w=6 rather than 4, because the kit's 3 to 5 um bin has a negative vsat at 125 C
xi2n3 sg3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.4713 as=0.4713 pd=4.7 ps=4.7

* bit 2, 4 LSB
xcp2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06 ; 4 LSB, half the MSB's area
xcn2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06

xsw2 dp2 sg2 dn2 vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=12 ad=8.48 as=8.48 pd=62.27 ps=62.27 ; half the MSB switch for half its MIM, so the cell keeps the MSB's Q
xwup2 dp2 ds2 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pair as in bit 3, and the smaller terminal settles sooner
xwdp2 dp2 ds2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun2 dn2 ds2 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn2 dn2 ds2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3, a light load on the band word
xi1n2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p2 sg2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87 ; half the MSB driver's 4 um design width for half its gate load
xi2n2 sg2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.2828 as=0.2828 pd=2.82 ps=2.82 ; half the MSB driver's

* bit 1, 2 LSB
xcp1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46 ; 2 LSB and 3 %
xcn1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46

xsw1 dp1 sg1 dn1 vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=6 ad=4.57 as=4.57 pd=33.53 ps=33.53 ; a quarter of the MSB switch, same Q
xwup1 dp1 ds1 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pair as in bit 3
xwdp1 dp1 ds1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun1 dn1 ds1 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn1 dn1 ds1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3, a light load on the band word
xi1n1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p1 sg1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the MSB driver for a quarter of its gate load
xi2n1 sg1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; a quarter of the MSB driver's

* bit 0, 1 LSB
xcp0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59 ; 1 LSB and 6 %
xcn0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59

xsw0 dp0 sg0 dn0 vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16 ; an eighth of the MSB switch, same Q
xwup0 dp0 ds0 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pair as in bit 3
xwdp0 dp0 ds0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwun0 dn0 ds0 voff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwdn0 dn0 ds0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3, a light load on the band word
xi1n0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p0 sg0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as bit 1, the smallest single-finger driver, already faster than the gate needs
xi2n0 sg0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as bit 1

.ends bank
