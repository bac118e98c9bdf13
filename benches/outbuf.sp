outbuf: output path from the tank to clk_out into 50 fF
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* The duty settles slowest at ss, 125 C: within 0.02 % of its value at 58 ns by 44 ns
* (scratch run), so en opens at ten0 and the duty is read from tw0. The tank runs in band 5,
* where it ran at all six corner and temperature ends in the CI run of 7faa633 (3.91 to
* 3.98 GHz); a tank more than 100 MHz from 4 GHz moves band and runs again.
.param tclk = 250p
.param ten0 = 12n
.param tw0 = 44n
.param band = 5
.param tstop = {tw0 + 26*tclk}
.options method=trap
.tran 1p {tstop} 0 5p

* timing parameters, read back by the control block
vpw0 pw0 0 {tw0}
vpband pband 0 {band}

* supplies, the output path on its own source for p_out_mw
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}

* bias
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
xlicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense ibuf ibn 0

* oscillator at vmid, band word from DC levels through kit buffers, gk = dsk
xrc vmid vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3
vb3 b3 0 {vdd*floor(band/8)}
vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 b0 0 {vdd*(band - 2*floor(band/2))}
xband3 b3 0 0 vdd vdd w3 sky130_fd_sc_hd__buf_2
xband2 b2 0 0 vdd vdd w2 sky130_fd_sc_hd__buf_2
xband1 b1 0 0 vdd vdd w1 sky130_fd_sc_hd__buf_2
xband0 b0 0 0 vdd vdd w0 sky130_fd_sc_hd__buf_2
xvco tp tn vctrl w3 w2 w1 w0 w3 w2 w1 w0 ivco vdd 0 vco
* The tank starts 0.106 V apart, as in the loop bench. A wider preset kicks it through the
* coil, and its coupling into out_buf then takes about 13 ns to settle (ss).
.ic v(tp)=0.653 v(tn)=0.547

* divider path, the tank's other load
xdiv tp tn dp dn idiv vdd 0 div2_cml
* the divider is symmetric, so its master latch is started on one side
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
xc2c dp dn c2g ic2c vdd 0 cml2cmos
xt1 c2g q1 vdd 0 tspc_div2

* output path
xbuf tp tn bclk ibn vddo 0 out_buf
xgate bclk en clk_out vddo 0 out_gate
cload clk_out 0 50f

* en opens at ten0
ven enin 0 pwl(0 0 {ten0} 0 {ten0+20p} {vdd})
xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
setplot const

run
let tw0 = v(pw0)[0]
meas tran pa when v(tp)=v(tn) rise=1 td=$&tw0
meas tran pb when v(tp)=v(tn) rise=9 td=$&tw0
let ftank = 8/(pb - pa)
if abs(ftank - 4e9) > 100e6
  let band = v(pband)[0] + floor((ftank - 4e9)/58e6 + 0.5)
  if band < 0
    let band = 0
  end
  if band > 15
    let band = 15
  end
  alterparam band = $&band
  reset
  run
end

let vsup = v(vdd)[0]
let tw0 = v(pw0)[0]
let vh = vsup/2
let vlo20 = 0.2*vsup
let vhi80 = 0.8*vsup

* edges of bclk and clk_out at vdd/2 from tw0
* Every measure below needs 21 whole periods of both. A path that gives fewer prints
* the edges it found and a duty of 0, so the row records a miss instead of a void run.
let npts = length(time)
let tnow = time[1,npts-1]
let inwin = tnow gt tw0
let above = v(clk_out) gt vh
let step = above[1,npts-1] - above[0,npts-2]
let clk_out_edges = mean((abs(step) gt 0.5) * inwin)*(npts - 1)
let above = v(bclk) gt vh
let step = above[1,npts-1] - above[0,npts-2]
let bclk_edges = mean((abs(step) gt 0.5) * inwin)*(npts - 1)
let clock = (clk_out_edges ge 44) * (bclk_edges ge 44)
echo "clk_out_edges = $&clk_out_edges"
echo "bclk_edges = $&bclk_edges"

if clock > 0

* clock period, duty, edges and power from tw0
meas tran ta when v(bclk)=$&vh rise=1 td=$&tw0
meas tran tb when v(bclk)=$&vh rise=21 td=$&tw0
let tper = (tb - ta)/20
let hsum = 0
let bsum = 0
let k = 1
while k <= 20
  meas tran rk when v(clk_out)=$&vh rise=$&k td=$&tw0
  meas tran fk when v(clk_out)=$&vh fall=1 td=$&rk
  meas tran bk when v(bclk)=$&vh rise=$&k td=$&tw0
  meas tran gk when v(bclk)=$&vh fall=1 td=$&bk
  let hsum = hsum + fk - rk
  let bsum = bsum + gk - bk
  let k = k + 1
end
let duty_pct = 100*hsum/(20*tper)
let duty_buf_pct = 100*bsum/(20*tper)
meas tran ra when v(clk_out)=$&vh rise=1 td=$&tw0
meas tran rb when v(clk_out)=$&vh rise=21 td=$&tw0
meas tran r20 when v(clk_out)=$&vlo20 rise=1 td=$&tw0
meas tran r80 when v(clk_out)=$&vhi80 rise=1 td=$&r20
meas tran f80 when v(clk_out)=$&vhi80 fall=1 td=$&r80
meas tran f20 when v(clk_out)=$&vlo20 fall=1 td=$&f80
let rise_ps = (r80 - r20)*1e12
let fall_ps = (f20 - f80)*1e12
let tp0 = ra
let tp1 = rb
meas tran io avg i(vddo) from=$&tp0 to=$&tp1
meas tran ib avg i(vsense) from=$&tp0 to=$&tp1
let p_out_mw = vsup*(ib - io)*1e3

let f_clk_ghz = 1e-9/tper
let band_used = v(pband)[0]
echo "band_used = $&band_used"
echo "f_clk_ghz = $&f_clk_ghz"
echo "duty_pct = $&duty_pct"
echo "duty_buf_pct = $&duty_buf_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "p_out_mw = $&p_out_mw"

else
echo "no clock on clk_out or bclk from tw0"
echo "duty_pct = 0"
end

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
