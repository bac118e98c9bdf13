* bankseq: terminal level of each bank cell turning on when its gate rises, after the controller's drain/source lead
.include $ROOT/cells/bank.spice

* msb_on=1 switches 0111 to 1000, msb_on=0 switches 1000 to 0111
.param msb_on=1
.param t_on=2n t_lead=128n t_edge=0.2n

* tank drive
* Each tank net carries the largest swing of the four corners (0.74 V a side at ff, bandswitch
* bench of the CI run of 7faa633), because a larger swing leaves the terminals of a cell turning
* on higher at the end of the lead (36 mV at 0.55 V against 66 mV at 0.74 V, MSB at tt, scratch runs).
.param ftank=3.85e9 swing=0.74 vcm=0.62

vsup vdd 0 {vdd}
vtp tp 0 sin({vcm} {swing} {ftank})
vtn tn 0 sin({vcm} {-swing} {ftank})

* band words: drain/source of the cells turning on at t_on, every gate 8 logic cycles later,
* and the cells turning off released one cycle after that, past the end of the run
.param t_gate={t_on+t_lead} t_release={t_on+t_lead+16n}
.param v3_from={(1-msb_on)*vdd} v3_to={msb_on*vdd}
.param t_ds3={msb_on*t_on+(1-msb_on)*t_release} t_dsl={msb_on*t_release+(1-msb_on)*t_on}
vg3 g3 0 pwl(0 {v3_from} {t_gate} {v3_from} {t_gate+t_edge} {v3_to})
vgl gl 0 pwl(0 {v3_to} {t_gate} {v3_to} {t_gate+t_edge} {v3_from})
vds3 ds3 0 pwl(0 {v3_from} {t_ds3} {v3_from} {t_ds3+t_edge} {v3_to})
vdsl dsl 0 pwl(0 {v3_to} {t_dsl} {v3_to} {t_dsl+t_edge} {v3_from})

xbank tp tn g3 gl gl gl ds3 dsl dsl dsl vdd 0 bank

* off terminals at the off-state bias, on terminals at ground
.ic v(xbank.dp3)={msb_on*vdd/2} v(xbank.dn3)={msb_on*vdd/2}
.ic v(xbank.dp2)={(1-msb_on)*vdd/2} v(xbank.dn2)={(1-msb_on)*vdd/2}
.ic v(xbank.dp1)={(1-msb_on)*vdd/2} v(xbank.dn1)={(1-msb_on)*vdd/2}
.ic v(xbank.dp0)={(1-msb_on)*vdd/2} v(xbank.dn0)={(1-msb_on)*vdd/2}
.options method=trap

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b))/2
setplot new
set startdate = "$curplotdate"
setplot const
let msb_level = 0
let lsb_level = 0

* The level is the mean over the 8 tank cycles before the gate edge at t_on + t_lead. A 10 ps
* step (26 a cycle) moved it by 0.3 mV from 5 ps (MSB at tt, scratch runs), and no frequency is read here.
let tgate = 130e-9
let tfrom = tgate - 8/3.85e9

* MSB turning on
alterparam msb_on = 1
reset
tran 10p 130.5n 0 10p
meas tran pmean avg v(xbank.dp3) from=$&tfrom to=$&tgate
meas tran nmean avg v(xbank.dn3) from=$&tfrom to=$&tgate
let const.msb_level = mx(pmean, nmean)
setplot const
destroy all

* bits 2 to 0 turning on
alterparam msb_on = 0
reset
tran 10p 130.5n 0 10p
foreach bit 2 1 0
  meas tran pmean avg v(xbank.dp$bit) from=$&tfrom to=$&tgate
  meas tran nmean avg v(xbank.dn$bit) from=$&tfrom to=$&tgate
  let bitlevel = mx(pmean, nmean)
  echo "lead_level_v_bit$bit = $&bitlevel"
  let const.lsb_level = mx(const.lsb_level, bitlevel)
end
setplot const
destroy all

let level = mx(msb_level, lsb_level)
echo "lead_level_v_bit3 = $&msb_level"
echo "lead_level_v = $&level"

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
