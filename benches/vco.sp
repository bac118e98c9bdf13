* vco: band curves at the ends of the control window, tuning and drift in the band nearest 4 GHz
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* point and start state, set by the control block before each run
.param vset={vdd/2} bit3=0 bit2=0 bit1=0 bit0=0
.param vcm_ic=0.62 vdiff_ic=0.11 vctrl_ic={vdd/2}
.param dp3_ic={vdd-0.1} dn3_ic={vdd-0.15} dp2_ic={vdd-0.1} dn2_ic={vdd-0.15}
.param dp1_ic={vdd-0.1} dn1_ic={vdd-0.15} dp0_ic={vdd-0.1} dn0_ic={vdd-0.15}
.param von_ic=0.1 top_ic=0 ibp_ic=0 bufgp_ic=0 bufgn_ic=0 bufvb_ic=0
.param gp1_ic=0 gp2_ic=0 gp3_ic=0 gp4_ic=0 gp5_ic=0 gp6_ic=0 gpt_ic=0
.param gn1_ic=0 gn2_ic=0 gn3_ic=0 gn4_ic=0 gn5_ic=0 gn6_ic=0 gnt_ic=0
.param lad1_ic=0 lad2_ic=0 lad3_ic=0 lad4_ic=0 lad5_ic=0 lad6_ic=0 tdrift_ic=0 tdiode_ic=0

* supplies, VCO apart so its current can be read
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

* bias block sinks the tail reference and feeds the loads
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

* control voltage through the loop filter, its input held where the pump would drive it
vc vcs 0 {vset}
xlf vcs vctrl 0 loop_filter

* band word through kit buffers, steady state gk = dsk
vb3 b3 0 {bit3*vdd}
vb2 b2 0 {bit2*vdd}
vb1 b1 0 {bit1*vdd}
vb0 b0 0 {bit0*vdd}
xbuf3 b3 0 0 vdd vdd w3 sky130_fd_sc_hd__buf_2
xbuf2 b2 0 0 vdd vdd w2 sky130_fd_sc_hd__buf_2
xbuf1 b1 0 0 vdd vdd w1 sky130_fd_sc_hd__buf_2
xbuf0 b0 0 0 vdd vdd w0 sky130_fd_sc_hd__buf_2

xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ibp vddvco 0 vco

* next stages on the tank
xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

* start in the steady swing
* The coil is a DC short, so the small differential preset sets the coil current, and the
* start state is the instant of the coil current's peak. Each run starts the tank, the tail
* and its bias at the values that the run before had at that instant. vctrl, the varactor
* gates and taps and the buffer's input start at their DC level plus their swing at that
* instant, because their resistors hold the mean there once settled, which takes tens of
* nanoseconds. The off-cell terminals start offset by the shift that the previous runs
* showed, so their means land on the settled value. On-cell terminals start at von.
.ic v(tp)={vcm_ic+vdiff_ic/2} v(tn)={vcm_ic-vdiff_ic/2} v(vctrl)={vctrl_ic}
.ic v(xvco.xcore.top)={top_ic} v(ibp)={ibp_ic}
.ic v(xobuf.gp)={bufgp_ic} v(xobuf.gn)={bufgn_ic} v(xobuf.vb)={bufvb_ic}
.ic v(xvco.xvar.gp1)={gp1_ic} v(xvco.xvar.gp2)={gp2_ic} v(xvco.xvar.gp3)={gp3_ic}
.ic v(xvco.xvar.gp4)={gp4_ic} v(xvco.xvar.gp5)={gp5_ic} v(xvco.xvar.gp6)={gp6_ic}
.ic v(xvco.xvar.gn1)={gn1_ic} v(xvco.xvar.gn2)={gn2_ic} v(xvco.xvar.gn3)={gn3_ic}
.ic v(xvco.xvar.gn4)={gn4_ic} v(xvco.xvar.gn5)={gn5_ic} v(xvco.xvar.gn6)={gn6_ic}
.ic v(xvco.xvar.gpt)={gpt_ic} v(xvco.xvar.gnt)={gnt_ic}
.ic v(xvco.xvar.lad1)={lad1_ic} v(xvco.xvar.lad2)={lad2_ic} v(xvco.xvar.lad3)={lad3_ic}
.ic v(xvco.xvar.lad4)={lad4_ic} v(xvco.xvar.lad5)={lad5_ic} v(xvco.xvar.lad6)={lad6_ic}
.ic v(xvco.xvar.tdrift)={tdrift_ic} v(xvco.xvar.tdiode)={tdiode_ic}
.param tp3_ic={(1-bit3)*dp3_ic+bit3*von_ic} tn3_ic={(1-bit3)*dn3_ic+bit3*von_ic}
.param tp2_ic={(1-bit2)*dp2_ic+bit2*von_ic} tn2_ic={(1-bit2)*dn2_ic+bit2*von_ic}
.param tp1_ic={(1-bit1)*dp1_ic+bit1*von_ic} tn1_ic={(1-bit1)*dn1_ic+bit1*von_ic}
.param tp0_ic={(1-bit0)*dp0_ic+bit0*von_ic} tn0_ic={(1-bit0)*dn0_ic+bit0*von_ic}
.ic v(xvco.xbank.dp3)={tp3_ic} v(xvco.xbank.mup3)={tp3_ic} v(xvco.xbank.mdp3)={tp3_ic}
.ic v(xvco.xbank.dn3)={tn3_ic} v(xvco.xbank.mun3)={tn3_ic} v(xvco.xbank.mdn3)={tn3_ic}
.ic v(xvco.xbank.dp2)={tp2_ic} v(xvco.xbank.mup2)={tp2_ic} v(xvco.xbank.mdp2)={tp2_ic}
.ic v(xvco.xbank.dn2)={tn2_ic} v(xvco.xbank.mun2)={tn2_ic} v(xvco.xbank.mdn2)={tn2_ic}
.ic v(xvco.xbank.dp1)={tp1_ic} v(xvco.xbank.mup1)={tp1_ic} v(xvco.xbank.mdp1)={tp1_ic}
.ic v(xvco.xbank.dn1)={tn1_ic} v(xvco.xbank.mun1)={tn1_ic} v(xvco.xbank.mdn1)={tn1_ic}
.ic v(xvco.xbank.dp0)={tp0_ic} v(xvco.xbank.mup0)={tp0_ic} v(xvco.xbank.mdp0)={tp0_ic}
.ic v(xvco.xbank.dn0)={tn0_ic} v(xvco.xbank.mun0)={tn0_ic} v(xvco.xbank.mdn0)={tn0_ic}
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
* Every operating point goes straight to gmin stepping (noopiter): at ff, 125 C, 1.89 V a
* first plain Newton step from the new temperature's start took a varactor gate far enough
* for the varactor model's cosh to overflow, and the error voided the run even though gmin
* stepping then solved it (doc/failures/vco-bench-crossing-cosh.md).
.options method=trap noopiter

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
op
setplot const
let vddv = op1.v(vdd)
let vmidv = op1.v(vmid)
let vonv = op1.v(xvco.xbank.von)
let voffv = op1.v(xvco.xbank.voff)
alterparam von_ic = $&vonv

* slow nodes: tail, tail bias, buffer input, varactor gates and taps
* They are kept as offsets from their DC values, so that a temperature step moves them
* with their bias.
let nslow = 27
let slowdc = vector(nslow)
let slowoff = vector(nslow)*0
let slowcap = vector(nslow)
let slowavg = vector(nslow)
let slowdc[0] = op1.v(xvco.xcore.top)
let slowdc[1] = op1.v(ibp)
let ks = 2
foreach node gp gn vb
  let slowdc[ks] = op1.v(xobuf.$node)
  let ks = ks + 1
end
foreach node gp1 gp2 gp3 gp4 gp5 gp6 gpt gn1 gn2 gn3 gn4 gn5 gn6 gnt lad1 lad2 lad3 lad4 lad5 lad6 tdrift tdiode
  let slowdc[ks] = op1.v(xvco.xvar.$node)
  let ks = ks + 1
end
destroy all

* window and run lengths
let vlov = 0.4
let vhiv = vddv - 0.4
let tsettle = 0.75e-9
let tstep = 3e-9
let tmeas = 2.75e-9
let tcount = 7.8125

* results, MHz unless named otherwise
let flo = vector(16)*0
let fhi = vector(16)*0
let fmid = vector(16)*0
let fw = vector(5)*0
let vw = vector(5)*0
let fk = vector(2)*0
let vk = vector(2)*0
let ft = vector(8)*0
let vt = vector(8)*0
let it = vector(8)*0
let kvco = 165
let vt4g = 0
let it4 = 0
* An off cell's terminals settle at voff, where their bias resistors pass no mean current.
let doff = voffv
let icp = vector(4)*0 + voffv + 0.025
let icn = vector(4)*0 + voffv - 0.025
let mp = vector(4)
let mn = vector(4)
let cmic = 0.62
let dvic = 0.11
let voff = 0
let ampmin = 10
let ampmax = 0
let ampstep = 0
let fr = 0
let a1 = 0
let a2 = 0
let cm = 0
let vdcap = 0
let ilo = vector(16)*0
let ihi = vector(16)*0
let ilast = 1
let iprev = 1
let lastpk = 0
let lastpv = 0
let vcripple = 0
let ivco = 0
let vcavg = 0
let vcmiss = 0
let redo = 0
let repeated = 0
let runs = 0

* schedule: 0 warm-up, 1 vlo sweep, 2 vhi sweep, 3 vmid search, 4 tuning, 5 lock point,
* 6 held band at -40 and 125 C (vmid, lock point, window end)
let stage = 0
let idx = 0
let kc = 0
let nb = 0
let v4g = vmidv
while stage < 7

* next point
  let pk = 0
  let pv = vlov
  let pt = -999
  let tset = tsettle
  if stage = 0
    let tset = 15e-9
  end
  if stage = 1
    let pk = idx
  end
  if stage = 2
    let pk = 15 - idx
    let pv = vhiv
  end
  if stage = 3
    let pk = kc
    let pv = vmidv
  end
  if stage = 4
    let pk = nb
    let pv = vmidv - 0.2 + 0.4*idx
  end
  if stage = 5
    let pk = nb
    let pv = v4g - 0.05 + 0.1*idx
    if pv < vlov + 0.1
      let pv = vlov + 0.1*idx
    end
    if pv > vhiv - 0.1
      let pv = vhiv - 0.1 + 0.1*idx
    end
  end
  if stage = 6
    let pk = nb
    let pv = vmidv
    let pt = -40
    let it4 = idx - 4*floor(idx/4)
    if idx > 3
      let pt = 125
    end

* The tank amplitude needs longer to settle after a temperature step.
    if it4 = 0
      let tset = 10e-9
    end

* lock point of the held band at this temperature, from its frequency at vmid
    if it4 > 0
      if it4 < 3
        let pv = vt4g - 0.05 + 0.1*(it4 - 1)
        if vt4g < vlov + 0.1
          let pv = vlov + 0.1*(it4 - 1)
        end
        if vt4g > vhiv - 0.1
          let pv = vhiv - 0.1 + 0.1*(it4 - 1)
        end
      end
    end
    if idx = 3
      let pv = vlov
    end
    if idx = 7
      let pv = vhiv
    end
  end

* A new vctrl setting moves the varactor wells, and the vctrl mean takes a few
* nanoseconds to come back to the setting.
  if abs(pv - lastpv) > 1e-3
    if tset < tstep
      let tset = tstep
    end
  end

* run it
  let l3 = floor(pk/8)
  let l2 = floor(pk/4) - 2*floor(pk/8)
  let l1 = floor(pk/2) - 2*floor(pk/4)
  let l0 = pk - 2*floor(pk/2)
  let vic = pv + voff

* The start swing is set by the coil current, so it is scaled by the coil current (amplitude
* over frequency) that the band curves so far give for this point against the last one.
  let iratio = 1
  if stage = 1
    if idx > 1
      let iratio = ilast/iprev
    end
  end
  if stage = 2
    if idx > 0
      let iratio = ilo[pk]/ilo[pk+1]
    end
  end
  if stage > 2
    let inext = ilo[pk] + (ihi[pk] - ilo[pk])*(pv - vlov)/(vhiv - vlov)
    let ithen = ilo[lastpk] + (ihi[lastpk] - ilo[lastpk])*(lastpv - vlov)/(vhiv - vlov)
    let iratio = inext/ithen
  end
  if repeated = 1
    let iratio = 1
  end
  let dvnow = dvic*iratio
  alterparam vset = $&pv
  alterparam vctrl_ic = $&vic
  alterparam bit3 = $&l3
  alterparam bit2 = $&l2
  alterparam bit1 = $&l1
  alterparam bit0 = $&l0
  alterparam vcm_ic = $&cmic
  alterparam vdiff_ic = $&dvnow
  let j = 0
  while j < 4
    let dpic = icp[j]
    let dnic = icn[j]
    set jj = "$&j"
    alterparam dp{$jj}_ic = $&dpic
    alterparam dn{$jj}_ic = $&dnic
    let j = j + 1
  end

* DC values of the slow nodes at a new temperature
  if stage = 6
    if it4 = 0
      reset
      option temp = $&pt
      op
      let const.slowdc[0] = v(xvco.xcore.top)
      let const.slowdc[1] = v(ibp)
      let const.ks = 2
      foreach node gp gn vb
        let const.slowdc[$&const.ks] = v(xobuf.$node)
        let const.ks = const.ks + 1
      end
      foreach node gp1 gp2 gp3 gp4 gp5 gp6 gpt gn1 gn2 gn3 gn4 gn5 gn6 gnt lad1 lad2 lad3 lad4 lad5 lad6 tdrift tdiode
        let const.slowdc[$&const.ks] = v(xvco.xvar.$node)
        let const.ks = const.ks + 1
      end
      setplot const
      destroy all
    end
  end

  let slowic = slowdc + slowoff
  let value = slowic[0]
  alterparam top_ic = $&value
  let value = slowic[1]
  alterparam ibp_ic = $&value
  let ks = 2
  foreach node gp gn vb
    let value = slowic[ks]
    alterparam buf{$node}_ic = $&value
    let ks = ks + 1
  end
  foreach node gp1 gp2 gp3 gp4 gp5 gp6 gpt gn1 gn2 gn3 gn4 gn5 gn6 gnt lad1 lad2 lad3 lad4 lad5 lad6 tdrift tdiode
    let value = slowic[ks]
    alterparam {$node}_ic = $&value
    let ks = ks + 1
  end
  reset
  if pt > -100
    option temp = $&pt
  end
  let tstop = tset + tmeas
  tran 5p $&tstop 0 5p

  let vd = v(tp) - v(tn)
  meas tran t1 when vd=0 rise=1 td=$&const.tset
  meas tran t5 when vd=0 rise=5 td=$&const.tset
  meas tran t9 when vd=0 rise=9 td=$&const.tset
  meas tran a1max max vd from=$&t1 to=$&t5
  meas tran a1min min vd from=$&t1 to=$&t5
  meas tran a2max max vd from=$&t5 to=$&t9
  meas tran a2min min vd from=$&t5 to=$&t9
  meas tran ivco avg i(vvco) from=$&t1 to=$&t9
  meas tran vcavg avg v(vctrl) from=$&t1 to=$&t9
  meas tran mp3 avg v(xvco.xbank.dp3) from=$&t1 to=$&t9
  meas tran mp2 avg v(xvco.xbank.dp2) from=$&t1 to=$&t9
  meas tran mp1 avg v(xvco.xbank.dp1) from=$&t1 to=$&t9
  meas tran mp0 avg v(xvco.xbank.dp0) from=$&t1 to=$&t9
  meas tran mn3 avg v(xvco.xbank.dn3) from=$&t1 to=$&t9
  meas tran mn2 avg v(xvco.xbank.dn2) from=$&t1 to=$&t9
  meas tran mn1 avg v(xvco.xbank.dn1) from=$&t1 to=$&t9
  meas tran mn0 avg v(xvco.xbank.dn0) from=$&t1 to=$&t9

* state at the coil current's peak in the last cycle of the count
  let vcoil = v(xvco.xcoil.np) - v(xvco.xcoil.nn)
  let tlast = t9 - (t9 - t1)/8
  meas tran tcap when vcoil=0 fall=1 td=$&tlast
  meas tran tpcap find v(tp) at=$&tcap
  meas tran tncap find v(tn) at=$&tcap
  meas tran vccap find v(vctrl) at=$&tcap
  meas tran cap find v(xvco.xcore.top) at=$&tcap
  let const.slowcap[0] = cap
  meas tran cap find v(ibp) at=$&tcap
  let const.slowcap[1] = cap
  let const.ks = 2
  foreach node gp gn vb
    meas tran cap find v(xobuf.$node) at=$&tcap
    meas tran nodemean avg v(xobuf.$node) from=$&t1 to=$&t9
    let const.slowcap[$&const.ks] = cap
    let const.slowavg[$&const.ks] = nodemean
    let const.ks = const.ks + 1
  end
  foreach node gp1 gp2 gp3 gp4 gp5 gp6 gpt gn1 gn2 gn3 gn4 gn5 gn6 gnt lad1 lad2 lad3 lad4 lad5 lad6 tdrift tdiode
    meas tran cap find v(xvco.xvar.$node) at=$&tcap
    meas tran nodemean avg v(xvco.xvar.$node) from=$&t1 to=$&t9
    let const.slowcap[$&const.ks] = cap
    let const.slowavg[$&const.ks] = nodemean
    let const.ks = const.ks + 1
  end

  let const.fr = 8/(t9 - t1)/1e6
  let const.a1 = (a1max - a1min)/2
  let const.a2 = (a2max - a2min)/2
  let const.cm = (tpcap + tncap)/2
  let const.vdcap = tpcap - tncap
  let const.vcripple = vccap - vcavg
  let const.ivco = ivco
  let const.vcavg = vcavg
  let const.mp[3] = mp3
  let const.mp[2] = mp2
  let const.mp[1] = mp1
  let const.mp[0] = mp0
  let const.mn[3] = mn3
  let const.mn[2] = mn2
  let const.mn[1] = mn1
  let const.mn[0] = mn0
  setplot const

* The vctrl mean can sit a few millivolts off its setting in the first run at a new
* setting, so the frequency is referred to the setting with the band's own slope.
  let kest = 165
  if stage > 2
    let kest = (fhi[pk] - flo[pk])/(vhiv - vlov)
  end
  let fr = fr + kest*(pv - vcavg)
  if stage > 0
    if abs(pv - vcavg) > vcmiss
      let vcmiss = abs(pv - vcavg)
    end
  end

* start state of the next run from this one
  let cmic = cm
  let dvic = vdcap
  let iprev = ilast
  let ilast = a2/fr
  let lastpk = pk
  let lastpv = pv

* A node biased through a resistor settles with its mean at its DC value, so it starts
* there plus the swing it had at the capture. The tail and its bias have no such path and
* keep their offset from DC.
  let slowoff = slowcap - slowavg
  let slowoff[0] = slowcap[0] - slowdc[0]
  let slowoff[1] = slowcap[1] - slowdc[1]
  let voff = vcripple
  let bits = vector(4)
  let bits[3] = l3
  let bits[2] = l2
  let bits[1] = l1
  let bits[0] = l0
  let j = 0
  while j < 4
    if bits[j] = 0
      let icp[j] = icp[j] + doff - mp[j]
      let icn[j] = icn[j] + doff - mn[j]
    end
    let j = j + 1
  end

* A run whose amplitude still moves over the count is run again from its own end state.
  let redo = 0
  if stage > 0
    if abs(a2 - a1) > 1.5e-3
      if repeated = 0
        let redo = 1
      end
    end
  end
  let repeated = redo
  let runs = runs + 1

* amplitude range and its change over the count
  if stage > 0
    if redo = 0
      if a2 < ampmin
        let ampmin = a2
      end
      if a2 > ampmax
        let ampmax = a2
      end
      if abs(a2 - a1) > ampstep
        let ampstep = abs(a2 - a1)
      end
    end
  end

* store and step
  if redo = 1
    let stage = stage + 10
  end
  if stage = 6
    let ft[idx] = fr
    let vt[idx] = pv
    let it[idx] = -ivco*1e3
    if it4 = 0
      let vt4g = vmidv + (4000 - fr)/kvco
    end
    let idx = idx + 1
    if idx = 8
      let stage = 7
    end
  end
  if stage = 5
    let fk[idx] = fr
    let vk[idx] = pv
    let idx = idx + 1
    if idx = 2
      let kvco = (fk[1] - fk[0])/(vk[1] - vk[0])
      let stage = 6
      let idx = 0
    end
  end
  if stage = 4
    let j = 1 + 2*idx
    let fw[j] = fr
    let idx = idx + 1
    if idx = 2
      let vw[0] = vlov
      let vw[1] = vmidv - 0.2
      let vw[2] = vmidv
      let vw[3] = vmidv + 0.2
      let vw[4] = vhiv
      let fw[0] = flo[nb]
      let fw[2] = fmid[nb]
      let fw[4] = fhi[nb]

* segment holding 4.000 GHz, or the nearer end segment
      let seg = 0
      if fw[4] < 4000
        let seg = 3
      end
      let j = 0
      while j < 4
        if (fw[j] - 4000)*(fw[j+1] - 4000) <= 0
          let seg = j
        end
        let j = j + 1
      end
      let v4g = vw[seg] + (4000 - fw[seg])*(vw[seg+1] - vw[seg])/(fw[seg+1] - fw[seg])
      let stage = 5
      let idx = 0
    end
  end
  if stage = 3
    let fmid[kc] = fr
    let done = 0
    if fr >= 4000
      if kc = 15
        let done = 1
      else
        if fmid[kc+1] > 0
          let done = 1
        else
          let kc = kc + 1
        end
      end
    else
      if kc = 0
        let done = 1
      else
        if fmid[kc-1] > 0
          let done = 1
        else
          let kc = kc - 1
        end
      end
    end
    if done = 1
      let nb = 0
      let k = 0
      while k < 16
        if fmid[k] > 0
          if abs(fmid[k] - 4000) < abs(fmid[nb] - 4000)
            let nb = k
          end
        end
        let k = k + 1
      end
      let stage = 4
      let idx = 0
    end
  end
  if stage = 2
    let fhi[pk] = fr
    let ihi[pk] = ilast
    let idx = idx + 1
    if idx = 16
      let stage = 3

* first guess of the band nearest 4 GHz at vmid, from the window ends
      let kc = 0
      let k = 1
      while k < 16
        if abs((flo[k] + fhi[k])/2 - 4000) < abs((flo[kc] + fhi[kc])/2 - 4000)
          let kc = k
        end
        let k = k + 1
      end
    end
  end
  if stage = 1
    let flo[pk] = fr
    let ilo[pk] = ilast
    let idx = idx + 1
    if idx = 16
      let stage = 2
      let idx = 0
    end
  end
  if stage = 0
    let stage = 1
  end
  if stage > 9
    let stage = stage - 10
  end
  destroy all
end

* landing error: half the step that straddles 4.000 GHz at vmid, plus one count
let landing = abs(fmid[nb] - 4000) + tcount
let k = 0
while k < 15
  if fmid[k] >= 4000
    if fmid[k+1] > 0
      if fmid[k+1] < 4000
        let landing = (fmid[k] - fmid[k+1])/2 + tcount
      end
    end
  end
  let k = k + 1
end

* smallest overlap of adjacent bands over the window
let overlap = fhi[1] - flo[0]
let k = 1
while k < 15
  if fhi[k+1] - flo[k] < overlap
    let overlap = fhi[k+1] - flo[k]
  end
  let k = k + 1
end

* tuning in the band nearest 4 GHz, slopes in MHz/V
let sl = vector(4)
let j = 0
while j < 4
  let sl[j] = (fw[j+1] - fw[j])/(vw[j+1] - vw[j])
  let j = j + 1
end
let slmean = mean(sl)
let spread = vecmax(abs(sl - slmean))/slmean*100
let reach = fw[4] - fw[2]
if fw[2] - fw[0] < reach
  let reach = fw[2] - fw[0]
end
let kvcocold = (ft[2] - ft[1])/(vt[2] - vt[1])
let kvcohot = (ft[6] - ft[5])/(vt[6] - vt[5])
let vcold = (vt[1] + vt[2])/2
let vhot = (vt[5] + vt[6])/2

* Kvco for the filter: the lock point farthest from the 164 MHz/V centre, own
* temperature or either end
let kvcoworst = kvco
if abs(kvcocold - 164) > abs(kvcoworst - 164)
  let kvcoworst = kvcocold
end
if abs(kvcohot - 164) > abs(kvcoworst - 164)
  let kvcoworst = kvcohot
end

* held band from -40 to 125 C, and the reach left at each end
let fcold = ft[0]
let fhot = ft[4]
let drift = abs(fhot - fcold)
if abs(fw[2] - fcold) > drift
  let drift = abs(fw[2] - fcold)
end
if abs(fw[2] - fhot) > drift
  let drift = abs(fw[2] - fhot)
end
let reachhot = ft[7] - ft[4]
let reachcold = ft[0] - ft[3]

* band curves
let k = 0
while k < 16
  let flov = flo[k]/1000
  let fhiv = fhi[k]/1000
  set kk = "$&k"
  echo "f_b{$kk}_lo_ghz = $&flov"
  echo "f_b{$kk}_hi_ghz = $&fhiv"
  if fmid[k] > 0
    let fmv = fmid[k]/1000
    echo "f_b{$kk}_mid_ghz = $&fmv"
  end
  let k = k + 1
end
print vw fw

* figures
let flow = flo[15]/1000
let fhigh = fhi[0]/1000
let fcoldg = fcold/1000
let fhotg = fhot/1000
let ampstepmv = ampstep*1e3
let icold = it[0]
let ihot = it[4]
echo "vmid_v = $&vmidv"
echo "band_nearest = $&nb"
echo "f_low_ghz = $&flow"
echo "f_high_ghz = $&fhigh"
echo "overlap_mhz = $&overlap"
echo "landing_mhz = $&landing"
echo "reach_mhz = $&reach"
echo "kvco_spread_pct = $&spread"
echo "vctrl_4g_v = $&v4g"
echo "kvco_own_mhz_v = $&kvco"
echo "vctrl_4g_cold_v = $&vcold"
echo "kvco_cold_mhz_v = $&kvcocold"
echo "vctrl_4g_hot_v = $&vhot"
echo "kvco_hot_mhz_v = $&kvcohot"
echo "kvco_mhz_v = $&kvcoworst"
echo "drift_mhz = $&drift"
echo "f_cold_ghz = $&fcoldg"
echo "f_hot_ghz = $&fhotg"
echo "reach_up_hot_mhz = $&reachhot"
echo "reach_down_cold_mhz = $&reachcold"
echo "i_vco_cold_ma = $&icold"
echo "i_vco_hot_ma = $&ihot"
echo "amp_min_v = $&ampmin"
echo "amp_max_v = $&ampmax"
echo "amp_step_mv = $&ampstepmv"
let vcmissmv = vcmiss*1e3
echo "vctrl_miss_mv = $&vcmissmv"
echo "runs = $&runs"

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
