* out_gate: retiming gate and driver for clk_out
.subckt out_gate clk en out vdd vss
* junction areas with nf fingers: ad = as = 0.145*(nf+1)*W/nf, pd = ps = (nf+1)*(W/nf+0.29)

* local clock phase
xickn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the pass gates and feedback stacks
xickp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; about 2.5x the nmos

* enable input
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; keeps the pass gate off the controller wire
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; about 2.5x the nmos

* two flip-flops on the falling edge of clk
* Static pass-gate latches, masters transparent while clk is high and slaves while
* clk is low. A metastable sample of the asynchronous en regenerates for a full cycle
* before the second flip-flop takes it, and engate moves only just after a falling edge.
xf1mtn x1 clk enb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf1mtp x1 clkb enb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1min m1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf1mip m1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf1mkp1 f1mks m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf1mkp2 x1 clk f1mks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1mkn2 x1 clkb f1mkt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1mkn1 f1mkt m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1stn x2 clkb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf1stp x2 clk m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1sin q1 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf1sip q1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf1skp1 f1sks q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf1skp2 x2 clkb f1sks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1skn2 x2 clk f1skt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1skn1 f1skt q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2mtn x3 clk q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf2mtp x3 clkb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2min m2 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf2mip m2 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf2mkp1 f2mks m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf2mkp2 x3 clk f2mks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2mkn2 x3 clkb f2mkt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2mkn1 f2mkt m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2stn x4 clkb m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf2stp x4 clk m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2sin q2 x4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
xf2sip q2 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf2skp1 f2sks q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf2skp2 x4 clkb f2sks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2skn2 x4 clk f2skt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2skn1 f2skt q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiegn engate q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the AND input
xiegp engate q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos

* delayed clock for the AND
* The AND sees clk about 60 ps late. engate moves about 120 ps after a falling
* edge of clk, which puts it 50 ps after clkd falls and 70 ps before it rises (tt).
xidan clkdb clk vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; delay stage
xidap clkdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; p/n tuned for equal delays
xidbn clkd clkdb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; drives the AND clock input
xidbp clkd clkdb vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 nf=2 ad=0.8809 as=0.8809 pd=6.945 ps=6.945 ; p/n tuned for equal delays

* clock AND
xgn1 gb clkd gs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series stack, 2x
xgn2 gs engate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp1 gb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; rise matched to the stack
xgp2 gb engate vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* driver into 50 fF
xd1n d1 gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 2.5 chain
xd1p d1 gb vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 ; p/n tuned for equal delays
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=2 ad=0.4785 as=0.4785 pd=4.17 ps=4.17 ; fanout 2.5 chain
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.15 nf=2 ad=1.3159 as=1.3159 pd=9.945 ps=9.945 ; p/n tuned for equal delays
xd3n out d2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37 ; about 40 ps edges into 55 fF
xd3p out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.85 l=0.15 nf=4 ad=2.5103 as=2.5103 pd=18.7625 ps=18.7625 ; p/n tuned for equal delays

* wires
cw_clk clk vss 2f ; wire estimate, 20 um from out_buf
cw_en en vss 10f ; wire estimate, 100 um from the controller
cw_out out vss 5f ; wire estimate, 50 um to the clock tree
.ends out_gate
