Arbona divider chain: tank to fb and clk_div, and the TSPC toggle sweep
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fsweep=2e9

* supplies, split so that the chain's power can be read alone
vcml vddc 0 {vdd}
vtspc vddt 0 {vdd}
vrest vddr 0 {vdd}

* oscillator in band 8 (1000) at vmid, the band preset near 4 GHz
.include $ROOT/cells/vco.spice
xvco tp tn vctrl bandhi bandlo bandlo bandlo bandhi bandlo bandlo bandlo ivco vddr 0 vco
xbandhi vddr 0 0 vddr vddr bandhi sky130_fd_sc_hd__buf_2
xbandlo 0 0 0 vddr vddr bandlo sky130_fd_sc_hd__buf_2

* bias block; vctrl from vmid through the filter's output resistance
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vddr 0 bias
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrctrl vmid vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3

* chain; vsensep reads the current that the divider draws from tp
vsensep tp tpdiv 0
xdiv2 tpdiv tn d2p d2n idiv vddc 0 div2_cml
* the divider is symmetric, so its master latch is started on one side
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.6}
xc2c d2p d2n c2g ic2c vddc 0 cml2cmos
xt1 c2g q1 vddt 0 tspc_div2
xt2 q1 q2 vddt 0 tspc_div2
xt3 q2 q3 vddt 0 tspc_div2
xt4 q3 fb vddt 0 tspc_div2
xt5 fb clk_div vddt 0 tspc_div2

* loads: the PFD on fb, with a 125 MHz reference; the logic clock tree on clk_div
vref refin 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
xrefinv refin 0 0 vddr vddr ref sky130_fd_sc_hd__inv_2
xclrinv vddr 0 0 vddr vddr wideclr sky130_fd_sc_hd__inv_2
xpfd ref fb up upb dn dnb wide wideseen wideclr vddr 0 pfd
xdivload clk_div 0 0 vddr vddr divload sky130_fd_sc_hd__buf_4
cdivtree clk_div 0 20f

* toggle sweep: one tspc_div2 clocked by a kit inverter, loaded by the next stage
vsweep swin 0 pulse(0 {vdd} 0 20p 20p {0.5/fsweep-20p} {1/fsweep})
xswinv swin 0 0 vddr vddr swclk sky130_fd_sc_hd__inv_2
xsw1 swclk swq vddr 0 tspc_div2
xsw2 swq swq2 vddr 0 tspc_div2

* oscillator start: a 0.4 pC differential kick, turned off for the toggle sweep
.param kick=4m
ikickp 0 tp pulse(0 {kick} 0 20p 20p 100p 1)
ikickn tn 0 pulse(0 {kick} 0 20p 20p 100p 1)

.options method=trap

.control
set num_threads=1

* chain at 4 GHz, 4 ps steps (1/50 of a 5 GHz period)
tran 2p 60n 0 4p
let vsup = mean(v(vddt))
let vhalf = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let vtank = v(tp) - v(tn)
let vcml = v(d2p) - v(d2n)

* tank cycles counted between fb and clk_div edges, after 20 ns of settling
meas tran fb1 when v(fb)=$&vhalf rise=1 td=20n
meas tran fb3 when v(fb)=$&vhalf rise=3 td=20n
meas tran div1 when v(clk_div)=$&vhalf rise=1 td=20n
meas tran div2 when v(clk_div)=$&vhalf rise=2 td=20n
let samples = length(time)
let last = samples - 1
let last2 = samples - 2
let tankup = vtank gt 0
let tankrise = tankup[1,$&last] gt tankup[0,$&last2]
let tnext = time[1,$&last]
let infb = (tnext gt fb1)*(tnext le fb3)
let indiv = (tnext gt div1)*(tnext le div2)
let ratio_fb = floor(mean(tankrise*infb)*length(tankrise) + 0.5)/2
let ratio_div = floor(mean(tankrise*indiv)*length(tankrise) + 0.5)
let f_fb_mhz = 2e-6/(fb3 - fb1)
let f_div_mhz = 1e-6/(div2 - div1)
let from = fb1
meas tran tank1 when vtank=0 rise=1 td=$&from
meas tran tank65 when vtank=0 rise=65 td=$&from
let f_tank_ghz = 64e-9/(tank65 - tank1)
echo "f_tank_ghz = $&f_tank_ghz"
echo "ratio_fb = $&ratio_fb"
echo "ratio_div = $&ratio_div"
echo "f_fb_mhz = $&f_fb_mhz"
echo "f_div_mhz = $&f_div_mhz"

* duty cycle at the cml2cmos output, over ten 2 GHz cycles
meas tran c2c1 when v(c2g)=$&vhalf rise=1 td=20n
meas tran c2c11 when v(c2g)=$&vhalf rise=11 td=20n
let from = c2c1
meas tran c2cfall when v(c2g)=$&vhalf fall=1 td=$&from
let duty_c2c_pct = 100*(c2cfall - c2c1)/((c2c11 - c2c1)/10)
echo "duty_c2c_pct = $&duty_c2c_pct"

* fb edges, 20 to 80 %
meas tran fbr20 when v(fb)=$&v20 rise=1 td=20n
let from = fbr20
meas tran fbr80 when v(fb)=$&v80 rise=1 td=$&from
meas tran fbf80 when v(fb)=$&v80 fall=1 td=20n
let from = fbf80
meas tran fbf20 when v(fb)=$&v20 fall=1 td=$&from
let fb_rise_ps = 1e12*(fbr80 - fbr20)
let fb_fall_ps = 1e12*(fbf20 - fbf80)
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"

* Delay from the tank to fb, traced back one stage at a time. Each stage is searched over one period
* of its input before the edge that it drove, which holds while every stage delay is under that period.
* The start is the rising zero crossing of v(tp) - v(tn) that opens the CML output latch.
let from = fb1 - 4n
meas tran edge3 when v(q3)=$&vhalf rise=1 td=$&from
let from = edge3 - 2n
meas tran edge2 when v(q2)=$&vhalf rise=1 td=$&from
let from = edge2 - 1n
meas tran edge1 when v(q1)=$&vhalf rise=1 td=$&from
let from = edge1 - 0.5n
meas tran edgec2c when v(c2g)=$&vhalf rise=1 td=$&from
let from = edgec2c - 0.5n
meas tran edgecml when vcml=0 rise=1 td=$&from
let from = edgecml - 0.25n
meas tran edgetank when vtank=0 rise=1 td=$&from
let delay_fb_ns = 1e9*(fb1 - edgetank)
echo "delay_fb_ns = $&delay_fb_ns"

* chain power over one clk_div period
meas tran icml avg i(vcml) from=$&div1 to=$&div2
meas tran itspc avg i(vtspc) from=$&div1 to=$&div2
let p_cml_mw = -1e3*vsup*icml
let p_tspc_mw = -1e3*vsup*itspc
let p_div_mw = p_cml_mw + p_tspc_mw
echo "p_cml_mw = $&p_cml_mw"
echo "p_tspc_mw = $&p_tspc_mw"
echo "p_div_mw = $&p_div_mw"

* sweep thresholds, kept as strings because later plots cannot see this one
set sweep_half = "$&vhalf"
set sweep_low = "$&v20"
set sweep_high = "$&v80"

* divider load on tp: fundamental of i(vsensep) against that of v(tp), over 64 tank cycles
let wtank = 2*pi*64/(tank65 - tank1)
set cin_from = "$&tank1"
set cin_to = "$&tank65"
set cin_w = "$&wtank"
linearize v(tp) i(vsensep)
let tsel = (time ge $cin_from)*(time lt $cin_to)
let weight = mean(tsel)
let vtp = v(tp) - mean(v(tp)*tsel)/weight
let vre = 2*mean(vtp*cos($cin_w*time)*tsel)/weight
let vim = -2*mean(vtp*sin($cin_w*time)*tsel)/weight
let ire = 2*mean(i(vsensep)*cos($cin_w*time)*tsel)/weight
let iim = -2*mean(i(vsensep)*sin($cin_w*time)*tsel)/weight
let cin_div_ff = 1e15*(iim*vre - ire*vim)/(vre*vre + vim*vim)/$cin_w
echo "cin_div_ff = $&cin_div_ff"

* toggle sweep from 2 GHz in 0.25 GHz steps, up to the first frequency that fails
* Edges are counted over the last 20 clock cycles, and the output must swing 20 to 80 %.
* Its state lives in the const plot, which every later tran plot can see. The oscillator is left
* unkicked, so the tank rests at its DC point. Its start transient at small steps stalled the
* varactor at ff.
setplot const
let vhalf = $sweep_half
let v20 = $sweep_low
let v80 = $sweep_high
let f_max_tspc_ghz = 0
let step = 0
let failed = 0
while step < 25
  if failed = 0
    let fclk = 2e9 + 0.25e9*step
    alterparam fsweep = $&fclk
    alterparam kick = 0
    reset
    let tmax = 1/(50*fclk)
    let tstop = 28/fclk
    let tstart = 8/fclk
    tran 1p $&tstop 0 $&tmax
    let samples = length(time)
    let last = samples - 1
    let last2 = samples - 2
    let late = time ge tstart
    let clkup = v(swclk) gt vhalf
    let qup = v(swq) gt vhalf
    let clkrise = (clkup[1,$&last] gt clkup[0,$&last2])*late[1,$&last]
    let qrise = (qup[1,$&last] gt qup[0,$&last2])*late[1,$&last]
    let nclk = mean(clkrise)*length(clkrise)
    let nq = mean(qrise)*length(qrise)
    meas tran qhigh max v(swq) from=$&tstart to=$&tstop
    meas tran qlow min v(swq) from=$&tstart to=$&tstop
    if nclk > 18.5 & abs(nclk - 2*nq) < 1.5 & qhigh > v80 & qlow < v20
      let f_max_tspc_ghz = 1e-9*fclk
    else
      let failed = 1
    end
    destroy all
  end
  let step = step + 1
end
echo "f_max_tspc_ghz = $&f_max_tspc_ghz"
.endc
.end
