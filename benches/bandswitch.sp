* bandswitch: MSB switched between bands 0111 and 1000 at vmid, with the controller's sequence or every edge together
.include $ROOT/cells/vco.spice

* msb_on=1 switches 0111 to 1000, msb_on=0 switches 1000 to 0111
* together=0 gives the controller's sequence, together=1 moves every gate and drain/source at once
.param msb_on=1
.param together=0
.param t_on=20n t_lead=128n t_cycle=16n t_edge=0.2n

* ds of the cells turning on, every gate 8 logic cycles later, then ds of the cells turning off released
.param t_ds_on={t_on+together*t_lead} t_gate={t_on+t_lead} t_ds_off={t_on+t_lead+t_cycle-together*t_cycle}
.param t_ds3={msb_on*t_ds_on+(1-msb_on)*t_ds_off} t_dsl={msb_on*t_ds_off+(1-msb_on)*t_ds_on}
.param v3_from={(1-msb_on)*vdd} v3_to={msb_on*vdd}

vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

* vctrl held at vmid through the loop filter, as the controller's cal hold does during a search
vc vcs 0 {vdd/2}
xlf vcs vctrl 0 loop_filter

* band words, bits 2 to 0 on one word
* The words come straight from sources. Their 0.2 ns ramps take 160 ps from 10 to 90 %, between the
* 121 ps (gate word) and 135 to 312 ps (drain/source word) that a kit buf_2 gives into the bank's
* inputs at tt (scratch run), and eight buffers would cost about a seventh of the run's CPU time.
vg3 g3 0 pwl(0 {v3_from} {t_gate} {v3_from} {t_gate+t_edge} {v3_to})
vds3 ds3 0 pwl(0 {v3_from} {t_ds3} {v3_from} {t_ds3+t_edge} {v3_to})
vg2 g2 0 pwl(0 {v3_to} {t_gate} {v3_to} {t_gate+t_edge} {v3_from})
vg1 g1 0 pwl(0 {v3_to} {t_gate} {v3_to} {t_gate+t_edge} {v3_from})
vg0 g0 0 pwl(0 {v3_to} {t_gate} {v3_to} {t_gate+t_edge} {v3_from})
vds2 ds2 0 pwl(0 {v3_to} {t_dsl} {v3_to} {t_dsl+t_edge} {v3_from})
vds1 ds1 0 pwl(0 {v3_to} {t_dsl} {v3_to} {t_dsl+t_edge} {v3_from})
vds0 ds0 0 pwl(0 {v3_to} {t_dsl} {v3_to} {t_dsl+t_edge} {v3_from})

xvco tp tn vctrl g3 g2 g1 g0 ds3 ds2 ds1 ds0 ibp vddvco 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

* start near the steady swing of the first band
* The small differential preset sets the coil current and so the starting amplitude. The
* terminals of the cells that start off are preset at the bank's off-state bias, within
* about 15 mV of where the swing leaves them.
.param dp_off={vdd/2} dn_off={vdd/2}
.ic v(tp)=0.675 v(tn)=0.565 v(vctrl)={vdd/2}
.ic v(xvco.xbank.dp3)={msb_on*dp_off} v(xvco.xbank.dn3)={msb_on*dn_off}
.ic v(xvco.xbank.dp2)={(1-msb_on)*dp_off} v(xvco.xbank.dn2)={(1-msb_on)*dn_off}
.ic v(xvco.xbank.dp1)={(1-msb_on)*dp_off} v(xvco.xbank.dn1)={(1-msb_on)*dn_off}
.ic v(xvco.xbank.dp0)={(1-msb_on)*dp_off} v(xvco.xbank.dn0)={(1-msb_on)*dn_off}
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
define mx(a, b) (a + b + abs(a - b))/2

* The run ends 64 ns after the release, so it shows a settle of up to about 22 ns with its 40 ns hold.
* A longer settle leaves the settle figure out and its row unmet.
tran 5p 228n 0 5p

* device voltages on the tank and the bank at every step: the largest terminal-pair
* voltage of a 1.8 V FET, and the largest junction forward bias
let vddn = v(vddvco)
let voff = v(xvco.xbank.voff)
let stress = abs(v(tp) - v(tn))
let stress = mx(stress, abs(v(tp)))
let stress = mx(stress, abs(v(tn)))
let stress = mx(stress, abs(v(tp) - v(xvco.xcore.top)))
let stress = mx(stress, abs(v(tn) - v(xvco.xcore.top)))
let forward = mx(-v(tp), -v(tn))
let forward = mx(forward, v(tp) - vddn)
let forward = mx(forward, v(tn) - vddn)
foreach bit 3 2 1 0
  let vdp = v(xvco.xbank.dp$bit)
  let vdn = v(xvco.xbank.dn$bit)
  let vsg = v(xvco.xbank.sg$bit)
  let vds = v(ds$bit)
  let stress = mx(stress, abs(vsg - vdp))
  let stress = mx(stress, abs(vsg - vdn))
  let stress = mx(stress, abs(vdp - vdn))
  let stress = mx(stress, abs(vds - vdp))
  let stress = mx(stress, abs(vds - vdn))
  let stress = mx(stress, abs(vds - voff))
  let stress = mx(stress, abs(vdp - voff))
  let stress = mx(stress, abs(vdn - voff))
  let stress = mx(stress, abs(vds))
  let stress = mx(stress, abs(vdp))
  let stress = mx(stress, abs(vdn))
  let forward = mx(forward, -vdp)
  let forward = mx(forward, -vdn)
  let forward = mx(forward, vdp - vddn)
  let forward = mx(forward, vdn - vddn)
end
wrdata bandswitch.txt v(tp) v(tn) stress forward
.endc
.end
