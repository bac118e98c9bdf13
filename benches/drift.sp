* drift: frequency of a held band, band 8 at vctrl = vdd/2, at -40, 27 and 125 C
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* supplies, VCO apart so its current can be read
vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

* bias block sinks the tail reference and feeds the loads
xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

* control voltage through the filter's output impedance
vc vcs 0 {vdd/2}
xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3

* band word 1000 through kit buffers, steady state gk = dsk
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

.ic v(tp)=1.1 v(tn)=0.7
.options method=trap

.control
set num_threads=1
let tv = vector(3)
let tv[0] = -40
let tv[1] = 27
let tv[2] = 125
let fv = vector(3)*0
let av = vector(3)*0
let iv = vector(3)*0
let vthv = vector(3)*0
let icpv = vector(3)*0
setplot const

* one start-up per temperature
* The temperature is set with option before each tran, and the tail mirror's
* threshold and the bias currents are kept to show that the devices followed it.
let k = 0
while k < 3
  let tset = tv[k]
  option temp = $&tset
  tran 5p 27n 0 5p
  let vd = v(tp) - v(tn)
  meas tran tfirst when vd=0 rise=1 td=14n
  meas tran tlast when vd=0 rise=41 td=14n
  meas tran vdmax max vd from=18n to=27n
  meas tran vdmin min vd from=18n to=27n
  meas tran ivco avg i(vvco) from=18n to=27n
  meas tran vicp avg v(icp) from=18n to=27n
  let const.fv[const.k] = 40/(tlast - tfirst)/1e9
  let const.av[const.k] = (vdmax - vdmin)/2
  let const.iv[const.k] = -ivco*1e3
  let const.icpv[const.k] = vicp/10e3*1e6
  let const.vthv[const.k] = @m.xbias.xmnvco.msky130_fd_pr__nfet_01v8[vth]
  setplot const
  destroy all
  let k = k + 1
end

* temperature check, amplitude in V, currents in mA and uA
print tv vthv iv icpv av

* figures
let fcold = fv[0]
let froom = fv[1]
let fhot = fv[2]
let drift = (vecmax(fv) - vecmin(fv))*1e3
echo "f_cold_ghz = $&fcold"
echo "f_room_ghz = $&froom"
echo "f_hot_ghz = $&fhot"
echo "drift_mhz = $&drift"
.endc
.end
