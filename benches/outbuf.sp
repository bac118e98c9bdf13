outbuf: output path from the tank to clk_out, with en swept over one clock period
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

.param tclk = 250p
.param tshift = {tclk/16}
.param ten0 = 12n
.param tenp = {12*tclk + tshift}
.param tenh = {5*tclk + tshift/2}
.param topen = {ten0 + 16*tenp}
.param tclose = {topen + 40*tclk}
.param band = 8
.param sweep = 0
.param tstop = {ten0 + sweep*(tclose + 2n - ten0)}
.options method=trap
.tran 1p {tstop} 0 4p

* timing parameters, read back by the control block
vpclk pclk 0 {tclk}
vpen0 pen0 0 {ten0}
vpenp penp 0 {tenp}
vpopen popen 0 {topen}
vpclose pclose 0 {tclose}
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

* en: 16 pulses stepping tclk/16 against the clock, then a long open window
ven enin 0 pwl(0 0
+ {ten0+0*tenp} 0 {ten0+0*tenp+20p} {vdd} {ten0+0*tenp+tenh} {vdd} {ten0+0*tenp+tenh+20p} 0
+ {ten0+1*tenp} 0 {ten0+1*tenp+20p} {vdd} {ten0+1*tenp+tenh} {vdd} {ten0+1*tenp+tenh+20p} 0
+ {ten0+2*tenp} 0 {ten0+2*tenp+20p} {vdd} {ten0+2*tenp+tenh} {vdd} {ten0+2*tenp+tenh+20p} 0
+ {ten0+3*tenp} 0 {ten0+3*tenp+20p} {vdd} {ten0+3*tenp+tenh} {vdd} {ten0+3*tenp+tenh+20p} 0
+ {ten0+4*tenp} 0 {ten0+4*tenp+20p} {vdd} {ten0+4*tenp+tenh} {vdd} {ten0+4*tenp+tenh+20p} 0
+ {ten0+5*tenp} 0 {ten0+5*tenp+20p} {vdd} {ten0+5*tenp+tenh} {vdd} {ten0+5*tenp+tenh+20p} 0
+ {ten0+6*tenp} 0 {ten0+6*tenp+20p} {vdd} {ten0+6*tenp+tenh} {vdd} {ten0+6*tenp+tenh+20p} 0
+ {ten0+7*tenp} 0 {ten0+7*tenp+20p} {vdd} {ten0+7*tenp+tenh} {vdd} {ten0+7*tenp+tenh+20p} 0
+ {ten0+8*tenp} 0 {ten0+8*tenp+20p} {vdd} {ten0+8*tenp+tenh} {vdd} {ten0+8*tenp+tenh+20p} 0
+ {ten0+9*tenp} 0 {ten0+9*tenp+20p} {vdd} {ten0+9*tenp+tenh} {vdd} {ten0+9*tenp+tenh+20p} 0
+ {ten0+10*tenp} 0 {ten0+10*tenp+20p} {vdd} {ten0+10*tenp+tenh} {vdd} {ten0+10*tenp+tenh+20p} 0
+ {ten0+11*tenp} 0 {ten0+11*tenp+20p} {vdd} {ten0+11*tenp+tenh} {vdd} {ten0+11*tenp+tenh+20p} 0
+ {ten0+12*tenp} 0 {ten0+12*tenp+20p} {vdd} {ten0+12*tenp+tenh} {vdd} {ten0+12*tenp+tenh+20p} 0
+ {ten0+13*tenp} 0 {ten0+13*tenp+20p} {vdd} {ten0+13*tenp+tenh} {vdd} {ten0+13*tenp+tenh+20p} 0
+ {ten0+14*tenp} 0 {ten0+14*tenp+20p} {vdd} {ten0+14*tenp+tenh} {vdd} {ten0+14*tenp+tenh+20p} 0
+ {ten0+15*tenp} 0 {ten0+15*tenp+20p} {vdd} {ten0+15*tenp+tenh} {vdd} {ten0+15*tenp+tenh+20p} 0
+ {topen} 0 {topen+20p} {vdd} {tclose} {vdd} {tclose+20p} 0)
xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
setplot const

* Two short passes run to ten0. The first moves from the preset band to the one
* nearest 4 GHz, about 58 MHz a band. The second measures the period, and the
* sweep then steps the 16 arrivals of en evenly over one real clock period.
* Both read the period on the tank, so an output path that gives no clock still
* gets its band and its measured miss.
run
let t1 = v(pen0)[0] - 3n
meas tran pa when v(tp)=v(tn) rise=1 td=$&t1
meas tran pb when v(tp)=v(tn) rise=9 td=$&t1
let band = 8 + floor((8/(pb - pa) - 4e9)/58e6 + 0.5)
if band < 0
  let band = 0
end
if band > 15
  let band = 15
end
alterparam band = $&band
reset
run
let t1 = v(pen0)[0] - 3n
meas tran pa when v(tp)=v(tn) rise=1 td=$&t1
meas tran pb when v(tp)=v(tn) rise=9 td=$&t1
let tclkm = (pb - pa)/8
alterparam tclk = $&tclkm
alterparam sweep = 1
reset
run

let vsup = v(vdd)[0]
let tclk = v(pclk)[0]
let ten0 = v(pen0)[0]
let tenp = v(penp)[0]
let topen = v(popen)[0]
let tclose = v(pclose)[0]
let vh = vsup/2
let vlo20 = 0.2*vsup
let vhi80 = 0.8*vsup
let nsweep = 16

* edges of bclk and clk_out at vdd/2 over the open window
* Every measure below needs 21 whole periods of both. A path that gives fewer prints
* the edges it found and a duty of 0, so the row records a miss instead of a void run.
let tw0 = topen + 8*tclk
let npts = length(time)
let tnow = time[1,npts-1]
let inwin = (tnow gt tw0) * (tnow lt tclose)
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

* clock period, duty, edges and power over the open window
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

* en sweep
* Each burst lies between two en rises. Widths are taken at vdd/2, lows only inside a
* burst, and the park level is the peak between one burst's last fall and the next rise.
let minw = tper
let minat = -1
let dmax = 0
let dmin = 100
let park = 0
let npulse = 0
let j = 0
while j < nsweep
  let tj = ten0 + j*tenp
  let tnext = tj + tenp
  meas tran ts when v(enin)=$&vh rise=1 td=$&tj
  meas tran tc when v(bclk)=$&vh rise=1 td=$&ts
  meas tran te when v(en)=$&vh rise=1 td=$&tj
  meas tran r1 when v(clk_out)=$&vh rise=1 td=$&te
  let dly = (r1 - te)/tper
  if dly > dmax
    let dmax = dly
  end
  if dly < dmin
    let dmin = dly
  end
  let phase = 1 - (tc - ts)/tper
  if phase < 0
    let phase = phase + 1
  end
  echo "en rise $&j at clock phase $&phase, first pulse after $&dly cycles"
  let i = 1
  let more = 1
  while more > 0
    meas tran rr when v(clk_out)=$&vh rise=$&i td=$&te
    meas tran ff when v(clk_out)=$&vh fall=1 td=$&rr
    let high = ff - rr
    if high < minw
      let minw = high
      let minat = j + i/100
    end
    let npulse = npulse + 1
    meas tran rn when v(clk_out)=$&vh rise=1 td=$&ff
    if rn < tnext
      let low = rn - ff
      if low < minw
        let minw = low
        let minat = j + i/100
      end
      let i = i + 1
    else
      let more = 0
      let pk0 = ff + tper/2
      let pk1 = rn - tper/4
      meas tran pk max v(clk_out) from=$&pk0 to=$&pk1
      if pk > park
        let park = pk
      end
    end
    if i > 12
      let more = 0
    end
  end
  let j = j + 1
end
let min_pulse_pct = 100*minw/tper
let delay_en_cycles = dmax
let delay_en_min_cycles = dmin
let park_max_mv = park*1e3
let f_clk_ghz = 1e-9/tper

echo "narrowest pulse in burst.pulse $&minat"
let band_used = v(pband)[0]
echo "band_used = $&band_used"
echo "f_clk_ghz = $&f_clk_ghz"
echo "pulses_checked = $&npulse"
echo "min_pulse_pct = $&min_pulse_pct"
echo "duty_pct = $&duty_pct"
echo "duty_buf_pct = $&duty_buf_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_en_cycles = $&delay_en_cycles"
echo "delay_en_min_cycles = $&delay_en_min_cycles"
echo "park_max_mv = $&park_max_mv"
echo "p_out_mw = $&p_out_mw"

else
echo "no clock on clk_out or bclk in the open window, en sweep skipped"
echo "min_pulse_pct = 0"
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
