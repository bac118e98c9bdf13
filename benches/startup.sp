* startup: the oscillator from rest at the reset codes and in the lowest-margin band
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

.param tkick = 50p
.param vkick = 0.8
.param tstop = 41n

* supplies, VCO apart so its current can be read
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

* bias block sinks the tail reference and feeds the loads
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xlicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cal hold at vmid
* The pump's cal gate is about 1 kohm at vmid, so a kit resistor of that value stands
* for it at the loop filter's input.
xrcal vmid vcs 0 sky130_fd_pr__res_high_po w=0.35 l=1
xlf vcs vctrl 0 loop_filter

* band word through kit buffers, steady state gk = dsk, reset code 1000 to start
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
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

* The divider gets no start state, because a preset latch disturbs the tank at the first
* step by more than the kick. Its latches resolve once the tank swings.

* noise kick
* A 0.8 V step through 1 fF on each side moves each tank node by about 0.5 mV, so the
* tank rings from rest with about 1 mV differential. The deck prints what it measured.
vkp kp 0 pwl(0 0 {tkick} 0 {tkick+20p} {vkick})
vkn kn 0 pwl(0 0 {tkick} 0 {tkick+20p} {-vkick})
ckp kp tp 1f
ckn kn tn 1f

* differential probe for the tank's small-signal admittance, open in the transient
iprobe tn tp dc 0 ac 1

* core alone, held at the tank's rest point by the control block
vcp cp 0 dc 0.9 ac 0.5
vcn cn 0 dc 0.9 ac 0.5 180
vcb cb 0 dc 1.0
xcorecopy cp cn cb vdd 0 vco_core

.options method=trap

* run lengths, read back by the control block
vptk ptk 0 {tkick}
vpts pts 0 {tstop}

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
op
setplot const
let vddv = op1.v(vdd)
let tkick = op1.v(ptk)
let tstop = op1.v(pts)
destroy all

* results by band
let margins = vector(16)*0
let f0s = vector(16)*0
let gcores = vector(16)*0
let gtanks = vector(16)*0
let tbands = vector(2)
let tbands[0] = 8
let starts = vector(2)*0
let amps = vector(2)*0
let kicks = vector(2)*0
let rests = vector(2)*0
let fosc = vector(2)*0
let ivcos = vector(2)*0
let ampmoves = vector(2)*0
let kick = 0
let rest = 0
let amp = 0
let ampold = 0
let t90 = 0
let fr = 0
let ivco = 0
let f0 = 0
let gtot = 0
let gcore = 0
let lowest = 8

* small-signal margin in every band
* At each band's operating point from rest, a differential AC probe gives the admittance
* of the whole tank with the core on it, and a copy of the core held at the same common
* mode and tail bias gives the core's own. The margin is the core's negative conductance
* over the rest (coil, varactor, bank and loads) where the total susceptance crosses zero.
let k = 0
while k < 16
  let l3 = floor(k/8)*vddv
  let l2 = (floor(k/4) - 2*floor(k/8))*vddv
  let l1 = (floor(k/2) - 2*floor(k/4))*vddv
  let l0 = (k - 2*floor(k/2))*vddv
  alter @vb3[dc] = $&l3
  alter @vb2[dc] = $&l2
  alter @vb1[dc] = $&l1
  alter @vb0[dc] = $&l0
  op
  let vcm = (v(tp) + v(tn))/2
  let vbias = v(ibp)
  alter @vcp[dc] = $&vcm
  alter @vcn[dc] = $&vcm
  alter @vcb[dc] = $&vbias
  ac lin 101 3g 5g

* The probe drives 1 A into tp and out of tn, and the copy is driven with 1 V
* differential, so both admittances are differential.
  let ytot = 1/(v(tp) - v(tn))
  let yre = real(ytot)
  let yim = imag(ytot)
  let ycore = (i(vcn) - i(vcp))/2
  let ycre = real(ycore)
  meas ac f0 when yim=0 cross=1
  meas ac gtot find yre at=$&f0
  meas ac gcore find ycre at=$&f0
  let const.f0 = f0
  let const.gtot = gtot
  let const.gcore = gcore
  setplot const
  let f0s[k] = f0
  let gcores[k] = gcore
  let gtanks[k] = gtot - gcore
  let margins[k] = -gcore/(gtot - gcore)
  destroy all
  let k = k + 1
end
let k = 1
while k < 16
  if margins[k] < margins[lowest]
    let lowest = k
  end
  let k = k + 1
end
let tbands[1] = lowest

* start from rest in the reset band and the lowest-margin band
let j = 0
while j < 2
  let k = tbands[j]
  let l3 = floor(k/8)*vddv
  let l2 = (floor(k/4) - 2*floor(k/8))*vddv
  let l1 = (floor(k/2) - 2*floor(k/4))*vddv
  let l0 = (k - 2*floor(k/2))*vddv
  alter @vb3[dc] = $&l3
  alter @vb2[dc] = $&l2
  alter @vb1[dc] = $&l1
  alter @vb0[dc] = $&l0
  tran 5p $&tstop 0 5p

  let vd = v(tp) - v(tn)
  let tk = const.tkick
  let tk1 = tk + 40p
  let tend = const.tstop
  let amin = 0.2
  let tw1 = tend - 2n
  let tw0 = tend - 12n
  let tw00 = tend - 14n
  meas tran k1max max vd from=$&tk to=$&tk1
  meas tran r0max max vd from=0 to=$&tk
  meas tran r0min min vd from=0 to=$&tk
  meas tran a1max max vd from=$&tw1 to=$&tend
  meas tran a1min min vd from=$&tw1 to=$&tend
  meas tran a0max max vd from=$&tw00 to=$&tw0
  meas tran a0min min vd from=$&tw00 to=$&tw0
  meas tran ivco avg i(vvco) from=$&tw1 to=$&tend
  let const.kick = k1max
  let const.rest = (r0max - r0min)/2
  let const.amp = (a1max - a1min)/2
  let const.ampold = (a0max - a0min)/2
  let const.ivco = -ivco

* The run ends 40 ns after the kick, well inside the 200 ns allowed, to keep the bench
* short. A tank that has not started by then, or whose amplitude still moves by more
* than 2 % over the last 12 ns, is reported at 1000 ns, so the row fails.
  let const.t90 = 1e-6
  let moving = abs(const.amp - const.ampold) gt 0.02*const.amp
  if const.amp > amin and not moving
    let a90 = 0.9*const.amp
    meas tran t90 when vd=$&a90 rise=1 td=$&tk
    let const.t90 = t90 - tk
    meas tran tr1 when vd=0 rise=1 td=$&tw0
    meas tran tr9 when vd=0 rise=9 td=$&tw0
    let const.fr = 8/(tr9 - tr1)
  end
  setplot const
  let starts[j] = t90
  let amps[j] = amp
  let kicks[j] = kick
  let rests[j] = rest
  let fosc[j] = fr
  let ivcos[j] = ivco
  let ampmoves[j] = amp - ampold
  destroy all
  let j = j + 1
end

* figures
let k = 0
while k < 16
  let mk = margins[k]
  let fk = f0s[k]/1e9
  let gck = gcores[k]*1e3
  let gtk = gtanks[k]*1e3
  set kk = "$&k"
  echo "f0_b{$kk}_ghz = $&fk"
  echo "gcore_b{$kk}_ms = $&gck"
  echo "gtank_b{$kk}_ms = $&gtk"
  echo "margin_b{$kk} = $&mk"
  let k = k + 1
end
echo "lowest_margin_band = $&lowest"
let worstmargin = vecmin(margins)
let worststart = vecmax(starts)*1e9
let j = 0
while j < 2
  let k = tbands[j]
  set kk = "$&k"
  let sn = starts[j]*1e9
  let av = amps[j]
  let km = kicks[j]*1e3
  let fg = fosc[j]/1e9
  let im = ivcos[j]*1e3
  let pm = ivcos[j]*vddv*1e3
  let amv = ampmoves[j]*1e3
  echo "start_b{$kk}_ns = $&sn"
  let rm = rests[j]*1e3
  echo "rest_b{$kk}_mv = $&rm"
  echo "kick_b{$kk}_mv = $&km"
  echo "amp_b{$kk}_v = $&av"
  echo "amp_move_b{$kk}_mv = $&amv"
  echo "f_osc_b{$kk}_ghz = $&fg"
  echo "i_vco_b{$kk}_ma = $&im"
  echo "p_vco_b{$kk}_mw = $&pm"
  let j = j + 1
end
echo "margin = $&worstmargin"
echo "start_ns = $&worststart"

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
