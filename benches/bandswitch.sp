* bandswitch: MSB switched between bands 0111 and 1000 at vmid, with the controller's sequence or every edge together
.include $ROOT/cells/vco.spice

* msb_on=1 switches 0111 to 1000, msb_on=0 switches 1000 to 0111
* together=0 gives the controller's sequence, together=1 moves every gate and drain/source at once
.param msb_on=1
.param together=0
.param t_on=100n t_lead=80n t_gap=16n t_edge=0.2n

* drain/source word first, the falling gates 5 logic cycles later and the rising gates one more
.param t_ds={t_on+together*t_lead} t_gate={t_on+t_lead}
.param t_g3={t_gate+(1-together)*msb_on*t_gap} t_gl={t_gate+(1-together)*(1-msb_on)*t_gap}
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
vg3 g3 0 pwl(0 {v3_from} {t_g3} {v3_from} {t_g3+t_edge} {v3_to})
vds3 ds3 0 pwl(0 {v3_from} {t_ds} {v3_from} {t_ds+t_edge} {v3_to})
vg2 g2 0 pwl(0 {v3_to} {t_gl} {v3_to} {t_gl+t_edge} {v3_from})
vg1 g1 0 pwl(0 {v3_to} {t_gl} {v3_to} {t_gl+t_edge} {v3_from})
vg0 g0 0 pwl(0 {v3_to} {t_gl} {v3_to} {t_gl+t_edge} {v3_from})
vds2 ds2 0 pwl(0 {v3_to} {t_ds} {v3_to} {t_ds+t_edge} {v3_from})
vds1 ds1 0 pwl(0 {v3_to} {t_ds} {v3_to} {t_ds+t_edge} {v3_from})
vds0 ds0 0 pwl(0 {v3_to} {t_ds} {v3_to} {t_ds+t_edge} {v3_from})

xvco tp tn vctrl g3 g2 g1 g0 ds3 ds2 ds1 ds0 ibp vddvco 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

* start near the steady swing of the first band
* The small differential preset sets the coil current and so the starting amplitude. Off
* terminals start at voff, on terminals and the stacks' middles at von, all read from the
* operating point. The tank's common mode in oscillation differs by corner and from its DC
* level, and the MIMs carry any step of it onto the off terminals, which their resistors
* take tens of ns to restore. A 10 ns run finds it first, and the first edge still comes
* 100 ns into the run.
.param off_ic=0.68 on_ic=0.08 cm_ic=0.62
.param l3={msb_on*off_ic+(1-msb_on)*on_ic} ll={(1-msb_on)*off_ic+msb_on*on_ic}
.ic v(tp)={cm_ic+0.055} v(tn)={cm_ic-0.055} v(vctrl)={vdd/2}
.ic v(xvco.xbank.dp3)={l3} v(xvco.xbank.dn3)={l3} v(xvco.xbank.mup3)={l3} v(xvco.xbank.mun3)={l3}
.ic v(xvco.xbank.dp2)={ll} v(xvco.xbank.dn2)={ll} v(xvco.xbank.mup2)={ll} v(xvco.xbank.mun2)={ll}
.ic v(xvco.xbank.dp1)={ll} v(xvco.xbank.dn1)={ll} v(xvco.xbank.mup1)={ll} v(xvco.xbank.mun1)={ll}
.ic v(xvco.xbank.dp0)={ll} v(xvco.xbank.dn0)={ll} v(xvco.xbank.mup0)={ll} v(xvco.xbank.mun0)={ll}
.ic v(xvco.xbank.mdp3)={on_ic} v(xvco.xbank.mdn3)={on_ic} v(xvco.xbank.mdp2)={on_ic} v(xvco.xbank.mdn2)={on_ic}
.ic v(xvco.xbank.mdp1)={on_ic} v(xvco.xbank.mdn1)={on_ic} v(xvco.xbank.mdp0)={on_ic} v(xvco.xbank.mdn0)={on_ic}
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
define mx(a, b) (a + b + abs(a - b))/2

* bias levels from the operating point
op
let offnow = v(xvco.xbank.voff)
let onnow = v(xvco.xbank.von)
alterparam off_ic = $&offnow
alterparam on_ic = $&onnow
destroy all
reset

* tank common mode of the steady swing
tran 5p 10n 0 5p
let cm = (v(tp) + v(tn))/2
meas tran cmnow avg cm from=5n to=10n
alterparam cm_ic = $&cmnow
destroy all
reset

* The run ends 124 ns after the last gate edge, so it shows a settle of up to about 80 ns with its 40 ns hold.
* A longer settle leaves the settle figure out and its row unmet.
tran 5p 320n 0 5p

* device voltages on the tank and the bank at every step: the largest terminal-pair
* voltage of a 1.8 V FET, and the largest junction forward bias
let vddn = v(vddvco)
let voff = v(xvco.xbank.voff)
let von = v(xvco.xbank.von)
let stress = abs(v(tp) - v(tn))
let stress = mx(stress, abs(v(tp)))
let stress = mx(stress, abs(v(tn)))
let stress = mx(stress, abs(v(tp) - v(xvco.xcore.top)))
let stress = mx(stress, abs(v(tn) - v(xvco.xcore.top)))
let forward = mx(-v(tp), -v(tn))
let forward = mx(forward, v(tp) - vddn)
let forward = mx(forward, v(tn) - vddn)
foreach bit 3 2 1 0
  let vsg = v(xvco.xbank.sg$bit)
  let vgb = v(xvco.xbank.gb$bit)
  let vds = v(ds$bit)
  let vdsb = v(xvco.xbank.dsb$bit)

  * switch
  let vdp = v(xvco.xbank.dp$bit)
  let vdn = v(xvco.xbank.dn$bit)
  let stress = mx(stress, abs(vsg - vdp))
  let stress = mx(stress, abs(vsg - vdn))
  let stress = mx(stress, abs(vdp - vdn))

  * bias of each terminal
  foreach side p n
    let vt = v(xvco.xbank.d{$side}$bit)
    let vup = v(xvco.xbank.mu{$side}$bit)
    let vdown = v(xvco.xbank.md{$side}$bit)
    let stress = mx(stress, abs(vt))
    let stress = mx(stress, abs(vgb - vup))
    let stress = mx(stress, abs(vdsb - vup))
    let stress = mx(stress, abs(vgb - voff))
    let stress = mx(stress, abs(vdsb - voff))
    let stress = mx(stress, abs(vup - voff))
    let stress = mx(stress, abs(vsg - vdown))
    let stress = mx(stress, abs(vt - vdown))
    let stress = mx(stress, abs(vds - vdown))
    let stress = mx(stress, abs(vds - von))
    let stress = mx(stress, abs(vdown - von))
    let forward = mx(forward, -vt)
    let forward = mx(forward, -vup)
    let forward = mx(forward, -vdown)
  end
end
wrdata bandswitch.txt v(tp) v(tn) stress forward
.endc
.end
