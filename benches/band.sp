* band: VCO band curve at vmid, and tuning in the band nearest 4 GHz
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* supplies, VCO apart so its power can be read
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

* bias block sinks the tail reference and feeds the loads
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

* control voltage through the filter's output impedance
vc vcs 0 {vdd/2}
xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3

* band word from DC levels through kit buffers, steady state gk = dsk
vb3 b3 0 0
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

.ic v(tp)=1.1 v(tn)=0.7
* the divider is symmetric, so its master latch is started on one side
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
.options method=trap

.control
set num_threads=1
op
setplot const
let vddv = op1.v(vdd)
let vmidv = vddv/2
let fb = vector(16)*0
let ab = vector(16)*0
let pb = vector(16)*0
destroy all

* band curve at vmid
alter vc dc = $&const.vmidv
let k = 0
while k < 16
  let l3 = floor(k/8)*vddv
  let l2 = (floor(k/4) - 2*floor(k/8))*vddv
  let l1 = (floor(k/2) - 2*floor(k/4))*vddv
  let l0 = (k - 2*floor(k/2))*vddv
  alter vb3 dc = $&const.l3
  alter vb2 dc = $&const.l2
  alter vb1 dc = $&const.l1
  alter vb0 dc = $&const.l0
  tran 5p 20n 0 5p
  let vd = v(tp) - v(tn)
  meas tran tfirst when vd=0 rise=1 td=8n
  meas tran tlast when vd=0 rise=31 td=8n
  meas tran vdmax max vd from=12n to=20n
  meas tran vdmin min vd from=12n to=20n
  meas tran ivco avg i(vvco) from=12n to=20n
  let const.fb[const.k] = 30/(tlast - tfirst)/1e9
  let const.ab[const.k] = (vdmax - vdmin)/2
  let const.pb[const.k] = -ivco*const.vddv*1e3
  setplot const
  let fv = fb[k]
  set kk = "$&k"
  echo "f_b{$kk}_ghz = $&fv"
  destroy all
  let k = k + 1
end

* band nearest 4 GHz
let err = abs(fb - 4)
let nb = 0
let k = 1
while k < 16
  if err[k] < err[nb]
    let nb = k
  end
  let k = k + 1
end
echo "band_nearest = $&nb"
let amin = vecmin(ab)
echo "amp_min_v = $&amin"
let pmax = vecmax(pb)
echo "p_vco_mw = $&pmax"

* five control voltages in that band, vmid taken from the band curve
let vw = vector(5)
let vw[0] = 0.4
let vw[1] = vmidv - 0.2
let vw[2] = vmidv
let vw[3] = vmidv + 0.2
let vw[4] = vddv - 0.4
let fw = vector(5)*0
let fw[2] = fb[nb]
let l3 = floor(nb/8)*vddv
let l2 = (floor(nb/4) - 2*floor(nb/8))*vddv
let l1 = (floor(nb/2) - 2*floor(nb/4))*vddv
let l0 = (nb - 2*floor(nb/2))*vddv
alter vb3 dc = $&l3
alter vb2 dc = $&l2
alter vb1 dc = $&l1
alter vb0 dc = $&l0
let j = 0
while j < 5
  if j <> 2
    let vset = vw[j]
    alter vc dc = $&const.vset
    tran 5p 20n 0 5p
    let vd = v(tp) - v(tn)
    meas tran tfirst when vd=0 rise=1 td=8n
    meas tran tlast when vd=0 rise=31 td=8n
    let const.fw[const.j] = 30/(tlast - tfirst)/1e9
    setplot const
    destroy all
  end
  let j = j + 1
end
let fmhz = fw*1e3
print vw fw

* local slopes, MHz/V
let sl = vector(4)
let j = 0
while j < 4
  let sl[j] = (fmhz[j+1] - fmhz[j])/(vw[j+1] - vw[j])
  let j = j + 1
end
let slmean = mean(sl)
let spread = vecmax(abs(sl - slmean))/slmean*100
echo "kvco_spread_pct = $&spread"
let reach = fmhz[4] - fmhz[2]
if fmhz[2] - fmhz[0] < reach
  let reach = fmhz[2] - fmhz[0]
end
echo "reach_mhz = $&reach"

* slope and control voltage at 4.000 GHz
* The segment that holds 4.000 GHz is used. Outside the window the nearer end
* segment is extrapolated, and the slope at vmid is printed.
let kvco = (fmhz[3] - fmhz[1])/(vw[3] - vw[1])
let seg = -1
let j = 0
while j < 4
  if (fmhz[j] - 4000)*(fmhz[j+1] - 4000) <= 0
    let seg = j
  end
  let j = j + 1
end
if seg >= 0
  let kvco = sl[seg]
else
  let seg = 0
  if fmhz[4] < 4000
    let seg = 3
  end
end
let v4g = vw[seg] + (4000 - fmhz[seg])/sl[seg]
echo "kvco_mhz_v = $&kvco"
echo "vctrl_4g_v = $&v4g"
.endc
.end
