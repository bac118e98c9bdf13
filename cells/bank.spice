* bank: four binary switched-MIM cells with separate gate and drain/source control
.subckt bank tp tn g3 g2 g1 g0 ds3 ds2 ds1 ds0 vdd vss
* nf fingers of width Wf: ad = as = 0.29*Wf*(nf+1)/2, pd = ps = (Wf+0.29)*(nf+1) (shared diffusion)

* terminal bias levels
* An off terminal held at vdd rode the swing to 2.48 V at ff (2.45 V across the switch
* oxide), so off terminals sit at voff, 0.38 vdd, where a swing of up to 0.6 V leaves
* every junction reverse biased and the oxide well within its rating. On terminals sit
* at von, because the tank's common mode takes them 66 to 80 mV below their level and at
* ground that put 1.96 V between a terminal and the switch gate at ff. Resistors of one
* kind hold both ratios at every corner and temperature. Each is ten strips in parallel
* (about 230 uA at tt), because a cell turning on dumps its terminals' charge into von
* within a few ns.
xrvt0 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5 ; voff at 0.38 vdd (0.68 V at 1.8 V)
xrvt1 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt2 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt3 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt4 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt5 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt6 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt7 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt8 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvt9 vdd voff vss sky130_fd_pr__res_xhigh_po_0p35 l=8.5
xrvb0 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5 ; with xrvl about equal to xrvt
xrvb1 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb2 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb3 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb4 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb5 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb6 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb7 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb8 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvb9 voff von vss sky130_fd_pr__res_xhigh_po_0p35 l=4.5
xrvl0 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1 ; von at 0.045 vdd (85 mV at 1.89 V), where the switch keeps bank_q above 25 at ss
xrvl1 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl2 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl3 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl4 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl5 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl6 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl7 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl8 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1
xrvl9 von vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1.1

* fixed tank capacitance
* The rest of the tank capacitance is placed here as one loss-free MIM across the tank.
* It was sized on the schematic to set band 15 at 0.4 V and band 0 at vdd - 0.4 V about
* equally far outside 3.90 to 4.10 GHz in the ff corner, where both ends are tightest, and
* trimmed from 7.94 to 7.5 um when the charge-return MIMs took band 0 at ff to 4.095 GHz
* on the extraction.
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* Each cell: two MIMs from the tank to the switch terminals dpK and dnK, the switch between
* them, a gate driver from gK, an inverter on dsK, and a bias on each terminal: a resistor to
* voff switched by either word low, and a stack to von switched by both words high.
*   gK 0, dsK 0: off, the terminal at voff through the resistor
*   gK 1, dsK 1: on, the terminal at von through the stack
*   words split: the terminal at voff
* The controller changes the drain/source word first and the gate word 5 logic cycles
* (80 ns) later. A cell turning off thus has its terminals lifted to voff while its switch
* still holds them together, and opens with them there, so no junction is forward biased
* and the frequency has no tail to settle. A cell turning on keeps them at voff until its
* gate rises. The resistor is linear, so an off terminal's mean stays at voff on the swing.
* The switch gate falls through a resistor, so the switch opens over a few tank cycles: a
* fast opening leaves each terminal with the tank's differential voltage of that instant as
* an offset, and one terminal then went 0.12 to 0.16 V below ground at ff. A capacitor from
* gbK to each terminal returns the switch's channel charge at that edge.

* bit 3, 8 LSB
* The MIMs are sized so the step at 4 GHz stays near 50 MHz at ss, where half a step
* plus one count of the search must stay below 36 MHz. Bits 1 and 0 carry a few
* percent more MIM than binary, because the fixed capacitance of their bias devices
* and gate drivers is a larger share of a small cell.
xcp3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82 ; 8 LSB
xcn3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82
xsw3 dp3 sg3 dn3 vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=24 ad=16.31 as=16.31 pd=119.8 ps=119.8 ; bank Q with word 1000 is 66 at tt and 40 at ss (extracted, earlier bias)
xi1p3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a light load on the band word
xi1n3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p3 sg3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=1.088 as=1.088 pd=8.95 ps=8.95 ; w=6 rather than 4, because the kit's 3 to 5 um bin has a negative vsat at 125 C
xi2n3 sr3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.4713 as=0.4713 pd=4.7 ps=4.7
xrsg3 sg3 sr3 vss sky130_fd_pr__res_xhigh_po_0p69 l=0.9 ; 3 kohm with the switch gate, a fall over a few tank cycles; wider than the rest because the kit's l=0.5 strip fails its own width rule
xi3p3 dsb3 ds3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drain/source word inverted for the resistor's switch
xi3n3 dsb3 ds3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrup3 dp3 mup3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 ; 60 kohm, settles a terminal in about 25 ns and leaves the off cell's Q near 50
xgup3 mup3 gb3 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate word low asks for voff
xsup3 mup3 dsb3 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drain/source word low asks for voff
xgdp3 dp3 sg3 mdp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch gate high and
xsdp3 mdp3 ds3 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drain/source word high pull the terminal to von within a few ns
xcqp3 dp3 gb3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 ; 45 fF, returns the switch's channel charge as its gate falls
xrun3 dn3 mun3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 ; dn3 as dp3
xgun3 mun3 gb3 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun3 mun3 dsb3 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdn3 dn3 sg3 mdn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn3 mdn3 ds3 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqn3 dn3 gb3 sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56

* bit 2, 4 LSB
xcp2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06 ; 4 LSB, half the MSB's area
xcn2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=9.06 l=9.06
xsw2 dp2 sg2 dn2 vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=12 ad=8.48 as=8.48 pd=62.27 ps=62.27 ; half the MSB switch for half its MIM, so the cell keeps the MSB's Q
xi1p2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3
xi1n2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p2 sg2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87 ; half the MSB driver's 4 um design width for half its gate load
xi2n2 sr2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.2828 as=0.2828 pd=2.82 ps=2.82 ; half the MSB driver's
xrsg2 sg2 sr2 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.95 ; 6 kohm, twice bit 3's for half its gate
xi3p2 dsb2 ds2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as bit 3
xi3n2 dsb2 ds2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrup2 dp2 mup2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 ; as bit 3
xgup2 mup2 gb2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup2 mup2 dsb2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdp2 dp2 sg2 mdp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp2 mdp2 ds2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqp2 dp2 gb2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 ; 22.5 fF, half bit 3's for half its switch
xrun2 dn2 mun2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4
xgun2 mun2 gb2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun2 mun2 dsb2 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdn2 dn2 sg2 mdn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn2 mdn2 ds2 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqn2 dn2 gb2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17

* bit 1, 2 LSB
xcp1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46 ; 2 LSB and 3 %
xcn1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46
xsw1 dp1 sg1 dn1 vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=6 ad=4.57 as=4.57 pd=33.53 ps=33.53 ; a quarter of the MSB switch, same Q
xi1p1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3
xi1n1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p1 sg1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the MSB driver for a quarter of its gate load
xi2n1 sr1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; a quarter of the MSB driver's
xrsg1 sg1 sr1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2 ; 12 kohm, four times bit 3's for a quarter of its gate
xi3p1 dsb1 ds1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as bit 3
xi3n1 dsb1 ds1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrup1 dp1 mup1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 ; as bit 3
xgup1 mup1 gb1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup1 mup1 dsb1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdp1 dp1 sg1 mdp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp1 mdp1 ds1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqp1 dp1 gb1 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 ; 18 fF, above binary: the bias devices' charge is a larger share of a small terminal
xrun1 dn1 mun1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4
xgun1 mun1 gb1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun1 mun1 dsb1 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdn1 dn1 sg1 mdn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn1 mdn1 ds1 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqn1 dn1 gb1 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82

* bit 0, 1 LSB
xcp0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59 ; 1 LSB and 6 %
xcn0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59
xsw0 dp0 sg0 dn0 vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16 ; an eighth of the MSB switch, same Q
xi1p0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first inverter as in bit 3
xi1n0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xi2p0 sg0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as bit 1, the smallest single-finger driver, already faster than the gate needs
xi2n0 sr0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; as bit 1
xrsg0 sg0 sr0 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.1 ; 24 kohm, eight times bit 3's for an eighth of its gate
xi3p0 dsb0 ds0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as bit 3
xi3n0 dsb0 ds0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrup0 dp0 mup0 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4 ; as bit 3
xgup0 mup0 gb0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup0 mup0 dsb0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdp0 dp0 sg0 mdp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp0 mdp0 ds0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqp0 dp0 gb0 sky130_fd_pr__cap_mim_m3_1 w=1.94 l=1.94 ; 9 fF, above binary as in bit 1
xrun0 dn0 mun0 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.4
xgun0 mun0 gb0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun0 mun0 dsb0 voff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdn0 dn0 sg0 mdn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn0 mdn0 ds0 von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcqn0 dn0 gb0 sky130_fd_pr__cap_mim_m3_1 w=1.94 l=1.94

.ends bank
