* div2_cml: CML divide-by-2 on the tank, 4 GHz to 2 GHz
.subckt div2_cml ip in op on ibn vdd vss

* bias diode, 50 uA from the bias block
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* master latch, transparent while in is high
* Fingered devices use shared diffusion: ad = as = 0.145 W, pd = ps = W + 0.29 nf.
xtailm sm ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 5x the diode, 250 uA
xclkm1 am in sm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; small, it loads the tank; lvt for headroom at 0.7 V common mode
xclkm2 bm ip sm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsensem1 mn on am vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; full switch on 0.4 V
xsensem2 mp op am vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchm1 mn mp bm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; loop gain 2.3 at tt
xlatchm2 mp mn bm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadm1 vdd mp vss sky130_fd_pr__res_high_po w=0.69 l=4.0 ; 2.4 kohm, 0.6 V swing
xloadm2 vdd mn vss sky130_fd_pr__res_high_po w=0.69 l=4.0

* slave latch, transparent while ip is high
xtails ss ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xclks1 as ip ss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclks2 bs in ss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsenses1 on mp as vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsenses2 op mn as vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchs1 on op bs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchs2 op on bs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloads1 vdd op vss sky130_fd_pr__res_high_po w=0.69 l=4.0
xloads2 vdd on vss sky130_fd_pr__res_high_po w=0.69 l=4.0

* wire estimates
cw_ip ip vss 2f ; wire estimate, 20 um to the tank
cw_in in vss 2f ; wire estimate, 20 um to the tank
cw_op op vss 3f ; wire estimate, 30 um to cml2cmos
cw_on on vss 3f ; wire estimate, 30 um to cml2cmos
cw_ibn ibn vss 10f ; wire estimate, 100 um from the bias block
.ends div2_cml
