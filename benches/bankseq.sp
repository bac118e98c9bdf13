* bankseq: device voltages of the bank across the controller's sequence, every cell turning on and off
.include $ROOT/cells/bank.spice

* msb_on=1 switches 0111 to 1000, msb_on=0 switches 1000 to 0111
.param msb_on=1
.param t_on=20n t_lead=80n t_gap=16n t_edge=0.2n

* tank drive
* Each tank net carries the largest swing of the four corners (0.74 V a side at ff, bandswitch
* bench of the CI run of 7faa633), because the swing sets how far a terminal rides above and
* below its bias level.
.param ftank=3.85e9 swing=0.74 vcm=0.62

vsup vdd 0 {vdd}
vtp tp 0 sin({vcm} {swing} {ftank})
vtn tn 0 sin({vcm} {-swing} {ftank})

* band words: drain/source word at t_on, the falling gates 5 logic cycles later and the rising gates one more
.param t_gate={t_on+t_lead}
.param t_g3={t_gate+msb_on*t_gap} t_gl={t_gate+(1-msb_on)*t_gap}
.param v3_from={(1-msb_on)*vdd} v3_to={msb_on*vdd}
vg3 g3 0 pwl(0 {v3_from} {t_g3} {v3_from} {t_g3+t_edge} {v3_to})
vgl gl 0 pwl(0 {v3_to} {t_gl} {v3_to} {t_gl+t_edge} {v3_from})
vds3 ds3 0 pwl(0 {v3_from} {t_on} {v3_from} {t_on+t_edge} {v3_to})
vdsl dsl 0 pwl(0 {v3_to} {t_on} {v3_to} {t_on+t_edge} {v3_from})

xbank tp tn g3 gl gl gl ds3 dsl dsl dsl vdd 0 bank

* start the divider near its levels, away from the resistors' spurious high-voltage solution
.nodeset v(xbank.voff)=0.65 v(xbank.von)=0.08

* off terminals at voff, on terminals and the stack middles at von, both read from the operating point
.param off_ic=0.68 on_ic=0.08
.param l3={msb_on*off_ic+(1-msb_on)*on_ic} ll={(1-msb_on)*off_ic+msb_on*on_ic}
.ic v(xbank.dp3)={l3} v(xbank.dn3)={l3} v(xbank.mup3)={l3} v(xbank.mun3)={l3}
.ic v(xbank.dp2)={ll} v(xbank.dn2)={ll} v(xbank.mup2)={ll} v(xbank.mun2)={ll}
.ic v(xbank.dp1)={ll} v(xbank.dn1)={ll} v(xbank.mup1)={ll} v(xbank.mun1)={ll}
.ic v(xbank.dp0)={ll} v(xbank.dn0)={ll} v(xbank.mup0)={ll} v(xbank.mun0)={ll}
.ic v(xbank.mdp3)={on_ic} v(xbank.mdn3)={on_ic} v(xbank.mdp2)={on_ic} v(xbank.mdn2)={on_ic}
.ic v(xbank.mdp1)={on_ic} v(xbank.mdn1)={on_ic} v(xbank.mdp0)={on_ic} v(xbank.mdn0)={on_ic}
.options method=trap

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b))/2
setplot new
set startdate = "$curplotdate"
setplot const
let peak = 0
let forward = -10

* bias levels
op
let offnow = v(xbank.voff)
let onnow = v(xbank.von)
alterparam off_ic = $&offnow
alterparam on_ic = $&onnow
setplot const

* The figures run from 5 ns before the drain/source edge to 64 ns after the last gate edge.
* Terminal levels are means over the 8 tank cycles before the gate edge.
let tfirst = 15e-9
let tgate = 100e-9
let tfrom = tgate - 8/3.85e9

foreach dir 1 0
  alterparam msb_on = $dir
  reset
  tran 10p 180n 0 10p
  let vddn = v(vdd)
  let voff = v(xbank.voff)
  let von = v(xbank.von)
  let stress = abs(v(tp) - v(tn))
  let fwd = mx(-v(xbank.voff), -v(xbank.von))
  foreach bit 3 2 1 0
    let vsg = v(xbank.sg$bit)
    let vgb = v(xbank.gb$bit)
    if $bit = 3
      let vds = v(ds3)
    else
      let vds = v(dsl)
    end
    let vdsb = v(xbank.dsb$bit)
    let stress = mx(stress, abs(vsg - v(xbank.dp$bit)))
    let stress = mx(stress, abs(vsg - v(xbank.dn$bit)))
    let stress = mx(stress, abs(v(xbank.dp$bit) - v(xbank.dn$bit)))
    foreach side p n
      let vt = v(xbank.d{$side}$bit)
      let vup = v(xbank.mu{$side}$bit)
      let vdown = v(xbank.md{$side}$bit)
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
      let fwd = mx(fwd, -vt)
      let fwd = mx(fwd, -vup)
      let fwd = mx(fwd, -vdown)
    end
    meas tran pmean avg v(xbank.dp$bit) from=$&tfrom to=$&tgate
    meas tran nmean avg v(xbank.dn$bit) from=$&tfrom to=$&tgate
    let level = mx(pmean, nmean)
    echo "gate_edge_level_v_msb{$dir}_bit{$bit} = $&level"
  end
  meas tran runpeak max stress from=$&tfirst to=180n
  meas tran runfwd max fwd from=$&tfirst to=180n
  echo "peak_v_msb$dir = $&runpeak"
  echo "forward_v_msb$dir = $&runfwd"
  let const.peak = mx(const.peak, runpeak)
  let const.forward = mx(const.forward, runfwd)
  setplot const
  destroy all
end

echo "peak_v = $&peak"
echo "forward_v = $&forward"

* run time, from the clock of two plots
setplot new
set enddate = "$curplotdate"
strslice hour0 $startdate 11 2
strslice minute0 $startdate 14 2
strslice second0 $startdate 17 2
strslice hour1 $enddate 11 2
strslice minute1 $enddate 14 2
strslice second1 $enddate 17 2
let elapsed = ($hour1 - $hour0)*3600 + ($minute1 - $minute0)*60 + $second1 - $second0
if elapsed < 0
  let elapsed = elapsed + 86400
end
echo "bench_seconds = $&elapsed"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
