* out_buf: CML buffer on the tank and CML to CMOS conversion at 4 GHz
.subckt out_buf ip in out ibn vdd vss
* junction areas with nf fingers: ad = as = 0.145*(nf+1)*W/nf, pd = ps = (nf+1)*(W/nf+0.29)

* tail mirror
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA diode, long L for matching, wide for a low tail saturation voltage
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 ; 8x mirror, 400 uA tail

* input coupling
* The tank sits at 0.57 to 0.67 V, where a pair on it left the tail in triode and the tank's
* common mode set the tail current (no output at ss). The pair is AC-coupled and biased at vb.
xci ip gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; 60 fF against about 10 fF on the gate, so the tank sees about the old gate load
xcin in gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; matches xci
xrbt vdd vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; 73 kohm, 11 uA through the divider
xrbb vb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.5 ; 91 kohm, vb 1.0 V at tt, leaves the tail 0.4 V
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, holds vb against the gate currents
xrgp vb gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; 73 kohm, high-pass near 25 MHz
xrgn vb gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; matches xrgp

* input pair
xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; lvt for swing at vb, small to spare the tank
xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; matches m1

* resistor loads
xr1 vdd on vss sky130_fd_pr__res_high_po w=1.41 l=5 ; 1.4 kohm, 0.56 V swing a side
xr2 vdd op vss sky130_fd_pr__res_high_po w=1.41 l=5 ; matches xr1

* coupling to the slicers
xc1 op ap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF against about 10 fF of inverter input
xc2 on an sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; matches xc1

* self-biased inverters
* The feedback resistor holds each input at its own trip point, so the duty cycle
* does not depend on the CML common mode.
xr3 ap xa vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; 73 kohm, high-pass corner far below 4 GHz
xr4 an xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 ; matches xr3
xian xa ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the trip point the input is held at
xiap xa ap vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; p/n tuned for equal delays
xibn xb an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches ia
xibp xb an vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; p/n tuned for equal delays

* gain stage
xjan ya xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; gain stage
xjap ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=3 ad=1.4693 as=1.4693 pd=11.2933 ps=11.2933 ; p/n tuned for equal delays
xjbn yb xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches ja
xjbp yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=3 ad=1.4693 as=1.4693 pd=11.2933 ps=11.2933 ; p/n tuned for equal delays

* cross-coupled pair
* The weak pair pulls ya and yb into antiphase and evens out their crossings.
* Keep it weak: at 0.5/2.6 um it latches and the buffer stops toggling.
xkan yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, a third of the gain stage
xkap yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; about 2.5x the nmos
xkbn ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches ka
xkbp ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; about 2.5x the nmos

* output stage
* out is driven by two equal inverters, one from yb and one from ya through dummy. A step of
* the tank's amplitude or common mode moves the slicing point of both halves the same way,
* which moves their edges in opposite directions, so the blend holds the duty cycle.
xoan out yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of the out_gate clock drive
xoap out yb vdd vdd sky130_fd_pr__pfet_01v8 w=9.87 l=0.15 nf=5 ad=1.7174 as=1.7174 pd=13.584 ps=13.584 ; p/n tuned for 50 % at clk_out with the blend
xobn dummy ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; load balance for ya, drives the other half
xobp dummy ya vdd vdd sky130_fd_pr__pfet_01v8 w=14.1 l=0.15 nf=5 ad=2.4534 as=2.4534 pd=18.66 ps=18.66 ; p/n tuned for equal delays
xldn out dummy vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; other half, matches xoan
xldp out dummy vdd vdd sky130_fd_pr__pfet_01v8 w=9.87 l=0.15 nf=5 ad=1.7174 as=1.7174 pd=13.584 ps=13.584 ; matches xoap

* wires
cw_ip ip vss 2f ; wire estimate, 20 um
cw_in in vss 2f ; wire estimate, 20 um
cw_ibn ibn vss 5f ; wire estimate, 50 um from bias
cw_out out vss 2f ; wire estimate, 20 um to out_gate
.ends out_buf
