* cp: current-steering charge pump with replica amplifier on the dump node
.subckt cp up upb dn dnb en hold_arm wide trim1 trim0 cal1 cal0 vmid vlo vhi ibn out vdd vss
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) for each finger;
* with nf fingers the values are nf times one finger's.
* Logic at l = 0.15 with nmos 0.65 / pmos 1.3 unless noted.

* trim reference: 20 uA on ibn scaled by 0.8, 1.0, 1.25 or 1.5625
xibd ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=7.83 l=2 ad=2.2707 as=2.2707 pd=16.24 ps=16.24 ; 20 uA reference at code 01, 235 uA at the sources (tt)
xsg0 sd0 ibn vss vss sky130_fd_pr__nfet_01v8 w=6.19 l=2 ad=1.7951 as=1.7951 pd=12.96 ps=12.96 ; base, 0.8 of nominal
xsg1 sd1 ibn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.5394 as=0.5394 pd=4.3 ps=4.3 ; segment A, 0.2 of nominal
xsg2 sd2 ibn vss vss sky130_fd_pr__nfet_01v8 w=2.28 l=2 ad=0.6612 as=0.6612 pd=5.14 ps=5.14 ; segment B, 0.25 of nominal
xsg3 sd3 ibn vss vss sky130_fd_pr__nfet_01v8 w=2.83 l=2 ad=0.8207 as=0.8207 pd=6.24 ps=6.24 ; segment C, 0.3125 of nominal
xss0 pref vdd sd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, matches the segment switches
xss1 pref tr_a sd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xss2 pref tr_b sd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xss3 pref tr_c sd3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A on for codes 01 and up, B for 10 and up, C for 11
xtana tr_an trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtanb tr_an trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtapa tr_an trim1 ta_x vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtapb ta_x trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtain tr_a tr_an vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtaip tr_a tr_an vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtb1n tr_bn trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtb1p tr_bn trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtb2n tr_b tr_bn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtb2p tr_b tr_bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtcna tr_cn trim1 tc_x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtcnb tc_x trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtcpa tr_cn trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtcpb tr_cn trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xtcin tr_c tr_cn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xtcip tr_c tr_cn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* pmos reference, low-voltage cascode, 1/12 of the up source
xp1 p1c pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16 ; 16 um fingers, as the up source's
xp1k pref pcas p1c vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
* copy into the nmos reference
xp2 p2c pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xp2k nbias pcas p2c vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xn1k nbias ncas n1c vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 n1c nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; long for low flicker, the pump's largest noise source

* cascode gate biases
xpcs pcas ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
xpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pcas about 0.25 V below pref, both up devices saturated at vdd - 0.4 V
xncs ncs1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xncsk ncas pcas ncs1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak diode, ncas about 0.18 V above nbias
* bias decoupling
xcpref pref vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcpcas pcas vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* up and down sources, cascoded for match over the control window
xmu upc pref vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=24 ad=111.36 as=111.36 pd=781.92 ps=781.92 ; 235 uA at trim 01 (tt), low overdrive for headroom at vdd - 0.4 V
xmuk nup pcas upc vdd sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=24 ad=111.36 as=111.36 pd=781.92 ps=781.92
xmdk ndn ncas dnc vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xmd dnc nbias vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 235 uA at trim 01 (tt), 12:1 on xn1 at its length

* steering switches
* The nmos pair is twice the first cut's width, which halves its drop at vhi, where
* its gate drive is smallest and the dn charge per cycle grew with vctrl.
xsuo out gup_out nup vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsud dump gup_dump nup vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsdo out gdn_out ndn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsdd dump gdn_dump ndn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* missing reference stop
* With hold_arm set, dn high while up stays low for about 0.25 ns (0.19 at ff, 0.33 at ss)
* turns the pump off, well ahead of wide, to keep a stopped reference from draining the filter.
* In lock dn leads up by under 0.1 ns, and the reset pulse raises both together.
* dn enters at the bottom of the stack and the pmos pair is minimum, to keep the load on dn light.
xmrna miss_b upb mr_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice minimum, stops the larger pump 0.1 ns sooner
xmrnb mr_x dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmrpa miss_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light on dn
xmrpb miss_b upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light on upb
* same condition from up and dnb, drops at once when up rises
xmsna miss up vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmsnb miss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmspa miss up ms_x vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmspb ms_x dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* delay on the falling edge of miss_b
xmr miss_b mdl vss sky130_fd_pr__res_high_po w=0.35 l=4 ; 4 kohm
xmc mdl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF
xmdn miss_late mdl vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmdp miss_late mdl vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* pump enable: en and not (hold_arm and (wide or (miss and miss_late))), cal = 00
xhwna hw hold_arm hw_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three in series on the stop path
xhwnb hw_x wide vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhwnc hw_x miss hw_y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhwnd hw_y miss_late vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhwpa hw hold_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xhwpb hw wide hw_z vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; two in series
xhwpc hw_z miss vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xhwpd hw_z miss_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xczna calz cal1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xcznb calz cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xczpa calz cal1 cz_x vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xczpb cz_x cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpena peb en pe_x1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpenb pe_x1 hw pe_x2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpenc pe_x2 calz vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpepa peb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpepb peb hw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; fast rise on a stop, turns the out switches off
xpepc peb calz vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpein pe peb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast fall on a stop, turns the dump switches on
xpeip pe peb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2:1 with the nmos
* switch gates, one gate from up/upb and dn/dnb each
* The driver edge that turns a switch on is the stronger one of each gate, to keep the out
* and dump switches of a source overlapping at both edges rather than leaving a gap.
* The dump switches turn off on wide series pairs. On a slow edge the two switches of a
* source share its current for up to 0.2 ns at cold, and the share follows vctrl, because
* at one end of the window the switches are in triode and at the other in saturation.
xguona gup_out up guo_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xguonb guo_x pe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xguopa gup_out up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xguopb gup_out pe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgudna gup_dump upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgudnb gup_dump peb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgudpa gup_dump upb gud_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; up dump off
xgudpb gud_x peb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgdona gdn_out dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdonb gdn_out peb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdopa gdn_out dnb gdo_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgdopb gdo_x peb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgddna gdn_dump dn gdd_x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; dn dump off
xgddnb gdd_x pe vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgddpa gdn_dump dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgddpb gdn_dump pe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica amplifier, unity gain: dump follows out
* nmos and pmos pairs in parallel so the input covers 0.4 V to vdd - 0.4 V
* 80 uA tails. Mirrors and pairs are long and the mirrors low threshold, so each half alone
* holds dump within about 10 mV of out at its end of the window.
xant ant nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 ; 80 uA tail, at xn1's length
xana ana out ant vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
xanb dump dump ant vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
xapa ana ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5 ; leaves xana its drain headroom at vdd - 0.4 V, cold
xapb dump ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5
xapt apt pref vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3 ; 80 uA tail
xapc apc out apt vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5
xapd dump dump apt vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=27.84 as=27.84 pd=195.5 ps=195.5
xanc apc apc vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
xand dump apc vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
* dump reservoir, takes the pump current while the amplifier catches up
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* calibration: 01 vmid, 10 vlo, 11 vhi
xc1in c1b cal1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xc1ip c1b cal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xc0in c0b cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xc0ip c0b cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsmdna s_mid_b c1b smd_x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsmdnb smd_x cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsmdpa s_mid_b c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsmdpb s_mid_b cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsmdin s_mid s_mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsmdip s_mid s_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xslona s_lo_b cal1 slo_x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xslonb slo_x c0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xslopa s_lo_b cal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xslopb s_lo_b c0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xsloin s_lo s_lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsloip s_lo s_lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xshina s_hi_b cal1 shi_x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshinb shi_x cal0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshipa s_hi_b cal1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xshipb s_hi_b cal0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xshiin s_hi s_hi_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshiip s_hi s_hi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Low-threshold gates of about 0.25 kohm. While Cz charges through Rz the gate drops
* Rgate/(Rgate + Rz) of the step at out, so vctrl is within a few mV of the tap only when
* the gate is far below Rz at the end of the controller's 0.5 us wait (ss, -40 C, 1.71 V).
xtmidn out s_mid vmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xtmidp out s_mid_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
xtlon out s_lo vlo vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xtlop out s_lo_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
xthin out s_hi vhi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xthip out s_hi_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74

* wire loads
cw_out out vss 10f ; wire estimate, 100 um
cw_ibn ibn vss 10f ; wire estimate, 100 um
cw_vmid vmid vss 10f ; wire estimate, 100 um
cw_vlo vlo vss 10f ; wire estimate, 100 um
cw_vhi vhi vss 10f ; wire estimate, 100 um
cw_en en vss 30f ; wire estimate, 300 um
cw_hold_arm hold_arm vss 30f ; wire estimate, 300 um
cw_wide wide vss 10f ; wire estimate, 100 um
cw_trim1 trim1 vss 30f ; wire estimate, 300 um
cw_trim0 trim0 vss 30f ; wire estimate, 300 um
cw_cal1 cal1 vss 30f ; wire estimate, 300 um
cw_cal0 cal0 vss 30f ; wire estimate, 300 um
.ends cp
