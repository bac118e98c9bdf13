* stress: device voltages on the tank, bank and varactor nets in steady oscillation, bands 0 and 15 at both window ends
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* point and start state, set by the control block before each run
.param vset={vdd/2} band=0 vdiff_ic=0.11 vctrl_ic={vdd/2} off_ic=1.0 on_ic=0.1

vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

vc vcs 0 {vset}
xlf vcs vctrl 0 loop_filter

* band word through kit buffers, every gate and drain/source equal as in lock
vb bw 0 {band*vdd}
xbuf3 bw 0 0 vdd vdd w3 sky130_fd_sc_hd__buf_2
xbuf2 bw 0 0 vdd vdd w2 sky130_fd_sc_hd__buf_2
xbuf1 bw 0 0 vdd vdd w1 sky130_fd_sc_hd__buf_2
xbuf0 bw 0 0 vdd vdd w0 sky130_fd_sc_hd__buf_2

xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ibp vddvco 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

* start near the steady swing
* Off terminals start at voff and on terminals and the stacks' middles at von, both read
* from the operating point, where the bias resistors hold their means.
.param term_ic={(1-band)*off_ic+band*on_ic}
.ic v(tp)={0.62+vdiff_ic/2} v(tn)={0.62-vdiff_ic/2} v(vctrl)={vctrl_ic}
.ic v(xvco.xbank.dp3)={term_ic} v(xvco.xbank.dn3)={term_ic} v(xvco.xbank.mup3)={term_ic} v(xvco.xbank.mun3)={term_ic}
.ic v(xvco.xbank.dp2)={term_ic} v(xvco.xbank.dn2)={term_ic} v(xvco.xbank.mup2)={term_ic} v(xvco.xbank.mun2)={term_ic}
.ic v(xvco.xbank.dp1)={term_ic} v(xvco.xbank.dn1)={term_ic} v(xvco.xbank.mup1)={term_ic} v(xvco.xbank.mun1)={term_ic}
.ic v(xvco.xbank.dp0)={term_ic} v(xvco.xbank.dn0)={term_ic} v(xvco.xbank.mup0)={term_ic} v(xvco.xbank.mun0)={term_ic}
.ic v(xvco.xbank.mdp3)={on_ic} v(xvco.xbank.mdn3)={on_ic} v(xvco.xbank.mdp2)={on_ic} v(xvco.xbank.mdn2)={on_ic}
.ic v(xvco.xbank.mdp1)={on_ic} v(xvco.xbank.mdn1)={on_ic} v(xvco.xbank.mdp0)={on_ic} v(xvco.xbank.mdn0)={on_ic}
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
.options method=trap

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b))/2
setplot new
set startdate = "$curplotdate"
op
setplot const
let vddv = op1.v(vdd)
let offic = op1.v(xvco.xbank.voff)
let onic = op1.v(xvco.xbank.von)
destroy all

* cases: band 0 at vlo and vhi, then band 15 at vlo and vhi
let vlov = 0.4
let vhiv = vddv - 0.4
let dvic = 0.11
let peak = 0
let forward = 0
let varactor = 0
let bandv = vector(4)*0
let vpoint = vector(4)*0
let bandv[2] = 1
let bandv[3] = 1
let vpoint[0] = vlov
let vpoint[1] = vhiv
let vpoint[2] = vlov
let vpoint[3] = vhiv
let a0 = 0
let a2 = 0
let mean = 0
let drift = 0

let case = 0
while case < 4
  let bnow = bandv[case]
  let pv = vpoint[case]

* The first run settles the tank and the off terminals from the preset, the others start near their steady state.
* The others leave the off terminals and vctrl a little off their means, so their largest
* excursion falls early in the judged part and 4 ns (about 16 cycles) take it.
  let tstop = 12e-9
  let tfrom = tstop - 4e-9
  if case = 0
    let tstop = 30e-9
    let tfrom = tstop - 8e-9
  end
  alterparam band = $&bnow
  alterparam vset = $&pv
  alterparam vctrl_ic = $&pv
  alterparam vdiff_ic = $&dvic
  alterparam off_ic = $&offic
  alterparam on_ic = $&onic
  reset
  tran 5p $&tstop 0 5p

  let vd = v(tp) - v(tn)
  meas tran a0max max vd from=0 to=0.3n
  meas tran a0min min vd from=0 to=0.3n
  meas tran a2max max vd from=$&tfrom to=$&tstop
  meas tran a2min min vd from=$&tfrom to=$&tstop

* off-terminal drift over the last 8 ns, and the next run's start
  let tearly = tstop - 8e-9
  let tmid = tstop - 4e-9
  meas tran mfirst avg v(xvco.xbank.dp3) from=$&tearly to=$&tmid
  meas tran mlast avg v(xvco.xbank.dp3) from=$&tmid to=$&tstop
  let const.a0 = (a0max - a0min)/2
  let const.a2 = (a2max - a2min)/2
  let const.mean = mlast
  let const.drift = abs(mlast - mfirst)

* only the steady part of the run is judged
  let ts = time
  let keep = ts ge tfrom
  let vddn = v(vddvco)
  let vtp = v(tp)
  let vtn = v(tn)
  let vtop = v(xvco.xcore.top)
  let vibp = v(ibp)
  let voff = v(xvco.xbank.voff)

* core pairs and tail
  let stress = abs(vtp - vtn)
  let stress = mx(stress, abs(vtp))
  let stress = mx(stress, abs(vtn))
  let stress = mx(stress, abs(vtp - vtop))
  let stress = mx(stress, abs(vtn - vtop))
  let stress = mx(stress, abs(vddn - vtop))
  let stress = mx(stress, abs(vibp - vtop))

  let core = vecmax(stress*keep)

* divider clock devices on the tank
  let stress = abs(vtn - v(xdiv.sm))
  let stress = mx(stress, abs(vtn - v(xdiv.am)))
  let stress = mx(stress, abs(v(xdiv.am) - v(xdiv.sm)))
  let stress = mx(stress, abs(vtp - v(xdiv.sm)))
  let stress = mx(stress, abs(vtp - v(xdiv.bm)))
  let stress = mx(stress, abs(v(xdiv.bm) - v(xdiv.sm)))
  let stress = mx(stress, abs(vtp - v(xdiv.ss)))
  let stress = mx(stress, abs(vtp - v(xdiv.as)))
  let stress = mx(stress, abs(v(xdiv.as) - v(xdiv.ss)))
  let stress = mx(stress, abs(vtn - v(xdiv.ss)))
  let stress = mx(stress, abs(vtn - v(xdiv.bs)))
  let stress = mx(stress, abs(v(xdiv.bs) - v(xdiv.ss)))

  let divider = vecmax(stress*keep)

* NMOS junctions against vss, PMOS junctions against vdd
  let fwd = mx(-vtp, -vtn)
  let fwd = mx(fwd, vtp - vddn)
  let fwd = mx(fwd, vtn - vddn)
  let fwd = mx(fwd, vtop - vddn)
  let fwd = mx(fwd, voff - vddn)
  let fwd = mx(fwd, -v(xdiv.am))
  let fwd = mx(fwd, -v(xdiv.bm))
  let fwd = mx(fwd, -v(xdiv.sm))
  let fwd = mx(fwd, -v(xdiv.as))
  let fwd = mx(fwd, -v(xdiv.bs))
  let fwd = mx(fwd, -v(xdiv.ss))

* bank: switch, and the bias of each terminal
  let von = v(xvco.xbank.von)
  let stress = vector(length(ts))*0
  foreach bit 3 2 1 0
    let vsg = v(xvco.xbank.sg$bit)
    let vgb = v(xvco.xbank.gb$bit)
    let vds = v(w$bit)
    let vdsb = v(xvco.xbank.dsb$bit)
    let stress = mx(stress, abs(vsg - v(xvco.xbank.dp$bit)))
    let stress = mx(stress, abs(vsg - v(xvco.xbank.dn$bit)))
    let stress = mx(stress, abs(v(xvco.xbank.dp$bit) - v(xvco.xbank.dn$bit)))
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
      let fwd = mx(fwd, -vt)
      let fwd = mx(fwd, -vup)
      let fwd = mx(fwd, -vdown)
    end
  end

* varactor sections, gate to well
  let gw = vector(length(ts))*0
  foreach section 1 2 3 4 5 6
    let gw = mx(gw, abs(v(xvco.xvar.gp$section) - v(vctrl)))
    let gw = mx(gw, abs(v(xvco.xvar.gn$section) - v(vctrl)))
  end

  let bank = vecmax(stress*keep)
  let peaknow = mx(mx(core, divider), bank)
  let fwdnow = vecmax(fwd*keep - 10*(1 - keep))
  let varnow = vecmax(gw*keep)
  let ampnow = const.a2
  let driftmv = const.drift*1e3
  set tag = "b0_lo"
  if case = 1
    set tag = "b0_hi"
  end
  if case = 2
    set tag = "b15_lo"
  end
  if case = 3
    set tag = "b15_hi"
  end
  echo "peak_v_$tag = $&peaknow"
  echo "peak_core_v_$tag = $&core"
  echo "peak_divider_v_$tag = $&divider"
  echo "peak_bank_v_$tag = $&bank"
  echo "forward_v_$tag = $&fwdnow"
  echo "varactor_v_$tag = $&varnow"
  echo "amp_v_$tag = $&ampnow"
  echo "off_drift_mv_$tag = $&driftmv"
  let const.peak = mx(const.peak, peaknow)
  let const.forward = mx(const.forward, fwdnow)
  let const.varactor = mx(const.varactor, varnow)
  setplot const

* start state of the next run from this one
  let dvic = dvic*a2/a0
  if bnow = 0
    let offic = mean
  end
  destroy all
  let case = case + 1
end

echo "peak_v = $&peak"
echo "forward_v = $&forward"
echo "varactor_v = $&varactor"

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
