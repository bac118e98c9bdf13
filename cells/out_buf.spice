* out_buf: CML buffer on the tank and CML to CMOS conversion at 4 GHz
.subckt out_buf ip in out ibn vdd vss
* junction areas with nf fingers: ad = as = 0.145*(nf+1)*W/nf, pd = ps = (nf+1)*(W/nf+0.29)

* tail mirror
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA diode, long L for matching, wide for a low tail saturation voltage
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 ; 8x mirror, 400 uA tail
xmt2 tail2 ibn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=7.54 as=7.54 pd=55.77 ps=55.77 ; 12x mirror, 600 uA: a larger second-stage swing drives the slicer harder (see below)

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

* second stage
* The first stage does not switch fully when the tank amplitude dips at a band switch, and
* the change of its waveform moved a single-ended slicing point by up to 10 ps an edge (ss).
* A second limiting stage gives the slicer the same waveform at any tank amplitude.
* At an MSB band switch the tank's period steps by 4 % within a nanosecond and its amplitude
* and common mode wobble by 5 % and 15 mV. With 400 uA here (0.56 V a side) the slicer chain
* turned that into a low or high time 27 ps short at cold and ss; at 600 uA (0.84 V a side),
* with the slicer's feedback resistor halved, the same tank costs 7 to 12 ps.
xm3 on2 op tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; gates sit near 1.45 V, so no lvt is needed
xm4 op2 on tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; matches xm3
xr5 vdd on2 vss sky130_fd_pr__res_high_po w=1.41 l=5 ; 1.4 kohm, as xr1, 0.84 V swing on the 600 uA tail
xr6 vdd op2 vss sky130_fd_pr__res_high_po w=1.41 l=5 ; matches xr5

* slicers
* Only the a side drives out. The b side carries the same devices, so both stage outputs
* see equal loads. Each slicer input is held at its own trip point by its feedback resistor.
* At ss, -40 C and 1.71 V the standard devices left about 0.3 V of overdrive at the trip
* point and a gain near 1 at 4 GHz, so the slicer and gain stages use lvt devices of both
* kinds. The lvt pfet has a minimum length of 0.35 um.
xc1 op2 ap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF against about 10 fF of slicer input
xc2 on2 an sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; matches xc1
xr3 ap xa vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.75 ; about 20 kohm: the slicer re-centres on its trip point within about 0.5 ns of a band switch (40 kohm left a 1 ns tail)
xr4 an xb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.75 ; matches xr3
xian xa ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; fanout about 2 into the gain stage
xiap xa ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 nf=2 ad=1.131 as=1.131 pd=8.67 ps=8.67 ; p/n 2.9, pull-up held equal to the pull-down at ss cold
xibn xb an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; matches xian
xibp xb an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 nf=2 ad=1.131 as=1.131 pd=8.67 ps=8.67 ; matches xiap

* gain stage and its dummy
xjan ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37 ; fanout about 2 into the output stage
xjap ya xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 nf=4 ad=1.541 as=1.541 pd=12.07 ps=12.07 ; p/n 2.8, trip point near the slicer's
xjbn yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37 ; load for xb, output left open
xjbp yb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=0.35 nf=4 ad=1.541 as=1.541 pd=12.07 ps=12.07 ; matches xjap

* output stage
* A standard pfet here: the lvt one at 0.35 um pulled out high and stopped bclk at ss.
xoan out ya vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; drives about 45 fF of out_gate clock input
xoap out ya vdd vdd sky130_fd_pr__pfet_01v8 w=18.4 l=0.15 nf=7 ad=3.05 as=3.05 pd=23.36 ps=23.36 ; p/n 3.1 centres clk_out between cold and ss with the larger slicer swing

* wires
cw_ip ip vss 2f ; wire estimate, 20 um
cw_in in vss 2f ; wire estimate, 20 um
cw_ibn ibn vss 5f ; wire estimate, 50 um from bias
cw_out out vss 2f ; wire estimate, 20 um to out_gate
.ends out_buf
