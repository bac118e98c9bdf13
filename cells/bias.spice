* bias: current reference, pump and CML currents, VCO tail sink, control ladder
.subckt bias ivco icp idiv ic2c ibuf vmid vlo vhi vdd vss
* Junction areas: one finger of width W has ad = as = 0.29*W, pd = ps = 2*(W + 0.29);
* with nf fingers the values are nf times one finger's (no shared diffusion counted).

* reference voltage vdd/3
* Icp then scales with vdd (+-5 %) but not with the poly sheet, because the
* pump reference resistor below is the same res_high_po as the filter's Rz.
xrd1 vdd nrd1 vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xrd2 nrd1 vref vss sky130_fd_pr__res_high_po w=0.69 l=126.1
xrd3 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1 ; 60 kohm units, 10 uA

* amplifier tail, resistor biased so the loop has no zero-current state
xrt ntb vss vss sky130_fd_pr__res_high_po w=0.69 l=126.1 ; about 10 uA tail
xmtb ntb ntb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtl ntail ntb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, lvt pair for headroom at a 0.6 V input
xmi1 nld vr ntail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 ngate vref ntail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 nld nld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 ngate nld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, tied to vdd so the mirror gates follow supply steps
xcc ngate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF

* reference branch, 20 uA = vref / Rref
xmref vr ngate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrref vr vss vss sky130_fd_pr__res_high_po w=1.41 l=127.2 ; 30 kohm, width of Rz; trimmed for 20.0 uA out of icp

* source mirrors, 10 uA per 4/1 finger
xmicp icp ngate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmidiv idiv ngate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmic2c ic2c ngate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmibuf ibuf ngate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9

* VCO tail sink, 20 uA diode mirrored 1:5
* The mirror gate is low-pass filtered at 28 kHz and the devices are long, because noise
* anywhere ahead of the tail reaches it 125 times larger and moves the phase through
* the oscillator amplitude.
xmnref nsd ngate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmnd nsd nsd vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; unit 2/6 as in xmnvco
xrnf nsd nvg vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 0.5 Mohm
xcnf nvg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, 11.5 pF with the gate
xmnvco ivco nvg vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7 ; 1:5, low gm and 180 um2 for low noise, 0.36 V vdsat

* filter bypass at power-up
* The bypass shorts the filter until ntim crosses the inverter threshold, about 2 us
* after the reference starts. Without it the 6 us filter would hold the oscillator
* off for several microseconds.
xmnt ntim ngate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.3 uA
xctim ntim vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF
xmkp nkick ntim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn nkick ntim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbp nsd nkick nvg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide because the body effect leaves it little overdrive

* control ladder, 18 units of 1 kohm: 7 to vlo, 2 to vmid, 2 to vhi, 7 to vdd
xl1 vss nl1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 ; 1 kohm unit, 100 uA, wide for matching
xl2 nl1 nl2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl3 nl2 nl3 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl4 nl3 nl4 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl5 nl4 nl5 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl6 nl5 nl6 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl7 nl6 vlo vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl8 vlo nl8 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl9 nl8 vmid vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl10 vmid nl10 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl11 nl10 vhi vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl12 vhi nl12 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl13 nl12 nl13 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl14 nl13 nl14 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl15 nl14 nl15 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl16 nl15 nl16 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl17 nl16 nl17 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xl18 nl17 vdd vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* tap decoupling
xcdlo vlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xcdmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdhi vhi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cw_ivco ivco vss 20f ; wire estimate, 200 um
cw_icp icp vss 10f ; wire estimate, 100 um
cw_idiv idiv vss 20f ; wire estimate, 200 um
cw_ic2c ic2c vss 20f ; wire estimate, 200 um
cw_ibuf ibuf vss 25f ; wire estimate, 250 um
cw_vmid vmid vss 10f ; wire estimate, 100 um
cw_vlo vlo vss 10f ; wire estimate, 100 um
cw_vhi vhi vss 10f ; wire estimate, 100 um
.ends bias
