* out_gate: retiming gate and driver for clk_out
.subckt out_gate clk en out vdd vss
* junction areas with nf fingers: ad = as = 0.145*(nf+1)*W/nf, pd = ps = (nf+1)*(W/nf+0.29)

* local clock phase
xickn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the pass gates and feedback stacks
xickp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=0.15 nf=2 ad=1.098 as=1.098 pd=8.445 ps=8.445 ; 5 um or more, because the kit's pfet at l = 0.15 and 3 to 5 um misbehaves at 125 C

* enable input
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; keeps the pass gate off the controller wire
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; about 2.5x the nmos

* three flip-flops on the falling edge of clk
* Static pass-gate latches, masters transparent while clk is high and slaves while
* clk is low. A metastable sample of the asynchronous en regenerates for two full cycles
* before the last flip-flop takes it, and engate moves only just after a falling edge.
xf1mtn x1 clk enb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf1mtp x1 clkb enb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nmos for equal pass strength
xf1min m1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf1mip m1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf1mkp1 f1mks m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf1mkp2 x1 clk f1mks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf1mkn2 x1 clkb f1mkt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf1mkn1 f1mkt m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf1stn x2 clkb m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf1stp x2 clk m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nmos for equal pass strength
xf1sin q1 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf1sip q1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf1skp1 f1sks q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf1skp2 x2 clkb f1sks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf1skn2 x2 clk f1skt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf1skn1 f1skt q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
* middle flip-flop, one more cycle for a metastable sample to resolve
xf3mtn x5 clk q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf3mtp x5 clkb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nmos for equal pass strength
xf3min m5 x5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf3mip m5 x5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf3mkp1 f3mks m5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf3mkp2 x5 clk f3mks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf3mkn2 x5 clkb f3mkt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf3mkn1 f3mkt m5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf3stn x6 clkb m5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf3stp x6 clk m5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nmos for equal pass strength
xf3sin q5 x6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next pass gate
xf3sip q5 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf3skp1 f3sks q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf3skp2 x6 clkb f3sks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf3skn2 x6 clk f3skt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf3skn1 f3skt q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2mtn x3 clk q5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overrides the feedback
xf2mtp x3 clkb q5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nmos for equal pass strength
xf2min m2 x3 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; drives the wider slave pass gate
xf2mip m2 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; about 2.5x the nmos
xf2mkp1 f2mks m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf2mkp2 x3 clk f2mks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2mkn2 x3 clkb f2mkt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2mkn1 f2mkt m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2stn x4 clkb m2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 1.6x the other pass gates, moves engate about 15 ps sooner
xf2stp x4 clk m2 vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.696 as=0.696 pd=5.67 ps=5.67 ; 2x xf2stn for equal pass strength
xf2sin q2 x4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the output inverter
xf2sip q2 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; about 2.5x the nmos
xf2skp1 f2sks q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, minimum
xf2skp2 x4 clkb f2sks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2skn2 x4 clk f2skt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xf2skn1 f2skt q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback stack, minimum
xiegn engate q2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 8 um AND input
xiegp engate q2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=1.131 as=1.131 pd=8.67 ps=8.67 ; about 2.5x the nmos

* delayed clock for the AND
* The AND sees clk about 55 ps late. engate moves about 110 ps after a falling
* edge of clk, which puts it 55 ps after clkd falls and 70 ps before it rises (tt).
* At ss it keeps about 50 ps before the rise at both temperature ends, and at ff
* -40 C about 40 ps after the fall.
* Both delay stages have a fanout near 1.5. With the old fanout of 2.5 in the first,
* the weak pfet at -40 C stretched clk_out by 5 points, because the second stage
* could not cancel the slow edge of the first.
xidan clkdb clk vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=2 ad=0.609 as=0.609 pd=5.07 ps=5.07 ; delay stage, fanout about 1.6
xidap clkdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=3 ad=1.353 as=1.353 pd=10.49 ps=10.49 ; about 2.5x the nmos
xidbn clkd clkdb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.9787 as=0.9787 pd=7.62 ps=7.62 ; drives the AND clock input, fanout about 1.4
xidbp clkd clkdb vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94 ; about 2.5x the nmos

* clock AND
xgn1 gb clkd gs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 ; series stack, fanout about 2 into the driver
xgn2 gs engate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 ; matches xgn1 in the series stack
xgp1 gb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.538 as=2.538 pd=18.95 ps=18.95 ; rise matched to the stack
xgp2 gb engate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; only holds gb high while parked

* driver into 50 fF
* The AND drives the output stage directly. Every stage added here stretched a duty error
* at ss, about 1.2 times a stage.
xdn out gb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.49 ps=14.49 ; one stage into 55 fF, edges about 35 ps at ss
xdp out gb vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=6 ad=3.722 as=3.722 pd=27.7 ps=27.7 ; p/n 2.2

* wires
cw_clk clk vss 2f ; wire estimate, 20 um from out_buf
cw_en en vss 10f ; wire estimate, 100 um from the controller
cw_out out vss 5f ; wire estimate, 50 um to the clock tree
.ends out_gate
