* cml2cmos: 2 GHz CML to rail-to-rail CMOS for the TSPC chain
.subckt cml2cmos ip in out ibn vdd vss

* bias diode, 50 uA from the bias block
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier
* Fingered devices use shared diffusion: ad = as = 0.145 W, pd = ps = W + 0.29 nf.
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 5x the diode, 250 uA
xinp an ip tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full switch on 0.4 V
xinn ap in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadp vdd an vss sky130_fd_pr__res_high_po w=0.69 l=4.0 ; 2.4 kohm, 0.6 V swing
xloadn vdd ap vss sky130_fd_pr__res_high_po w=0.69 l=4.0

* AC coupling into self-biased inverters
* Each first inverter sits at its own trip point through 63 kohm, so the edges that follow keep a 50 % duty cycle
* whatever the preamplifier's common mode does over corners.
xcoupp an gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, 20x the inverter gate
xcoupn ap gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xfbp xp gp vss sky130_fd_pr__res_xhigh_po w=0.69 l=20 ; 63 kohm, corner well below 2 GHz
xfbn xn gn vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
xinv1pn xp gp vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xinv1pp xp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xinv1nn xn gn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xinv1np xn gn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* output path on xp, dummy on xn
xinv2n yp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdumn yn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balances the preamplifier load
xdump yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn out yp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; TSPC clock plus 10 fF
xdrvp out yp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_ip ip vss 2f ; wire estimate, 20 um from div2_cml
cw_in in vss 2f ; wire estimate, 20 um from div2_cml
cw_out out vss 5f ; wire estimate, 50 um to the first tspc_div2
cw_ibn ibn vss 10f ; wire estimate, 100 um from the bias block
.ends cml2cmos
