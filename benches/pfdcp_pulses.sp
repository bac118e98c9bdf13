Arbona pfdcp pulses: PFD, charge pump, bias and loop filter with the pump output held at vlo, vmid, vhi
* The pump output is held by vhold through rhold (1 mohm), so the filter sits at
* a fixed voltage and vhold's current is the pump current; its integral over one
* reference cycle is the net charge per cycle. The cal check is benches/pfdcp.sp.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* toff_ps: fb edge after the ref edge, plus 1000
.param toff_ps=1000 vsel=0 hold=0 rh=1m clrrun=0
.param tref=4n tper=8n

* supplies: vpump feeds pfd, cp and bias only
vpump vddp 0 {vdd}
vlogic vddl 0 {vdd}

* reference and feedback, 125 MHz through kit inverters
vrefs refs 0 pulse({vdd} 0 {tref} 50p 50p {tper/2-50p} {tper})
vfbs fbs 0 pulse({vdd} 0 {tref+(toff_ps-1000)*1p} 50p 50p {tper/2-50p} {tper})
xiref refs 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
xifb fbs 0 0 vddl vddl fb sky130_fd_sc_hd__inv_2

* controller pins through kit inverters (source high gives pin low)
ven ens 0 0
vhold_arm holds 0 {vdd*(1-hold)}
vtrim1 t1s 0 {vdd}
vtrim0 t0s 0 0
vclr clrs 0 pwl(0 {vdd*(1-clrrun)} 20n {vdd*(1-clrrun)} 20.1n {vdd})
vcal1 c1s 0 {vdd}
vcal0 c0s 0 {vdd}
xien ens 0 0 vddl vddl en sky130_fd_sc_hd__inv_2
xihold holds 0 0 vddl vddl hold_arm sky130_fd_sc_hd__inv_2
xit1 t1s 0 0 vddl vddl trim1 sky130_fd_sc_hd__inv_2
xit0 t0s 0 0 vddl vddl trim0 sky130_fd_sc_hd__inv_2
xiclr clrs 0 0 vddl vddl wide_clr sky130_fd_sc_hd__inv_2
xic1 c1s 0 0 vddl vddl cal1 sky130_fd_sc_hd__inv_2
xic0 c0s 0 0 vddl vddl cal0 sky130_fd_sc_hd__inv_2

* blocks under test
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vddp 0 bias
xpfd ref fb up upb dn dnb wide wide_seen wide_clr vddp 0 pfd
xcp up upb dn dnb en hold_arm wide trim1 trim0 cal1 cal0 vmid vlo vhi icp out vddp 0 cp
xfilt out vctrl 0 loop_filter

* bias loads: the consuming blocks' diodes
xlvco ivco ivco vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlc2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* controller inputs loading wide and wide_seen
xlwide wide 0 0 vddl vddl wide_l sky130_fd_sc_hd__inv_2
xlseen wide_seen 0 0 vddl vddl seen_l sky130_fd_sc_hd__inv_2

* varactor wells on vctrl at the lock point (pump bench, tt)
cvar vctrl 0 0.92p

* output hold and ammeter
rhold out outm {rh}
vhold outm 0 {vdd/2+0.2*vsel}

.options method=trap
.csparam vddc={vdd}

.control
set num_threads=1
let sel = -1
foreach lev vlo vmid vhi
  alterparam vsel = $&sel

  * net charge per cycle against offset; toff_ps carries a 1000 ps bias so the
  * offsets can name control variables
  foreach t 600 800 980 1000 1020 1200 1400
    alterparam toff_ps = $t
    reset
    tran 2p 33n 0 10p
    meas tran qcycle integ i(vhold) from=24n to=32n
    meas tran wup trig v(up) val=0.9 rise=4 targ v(up) val=0.9 fall=4
    meas tran wdn trig v(dn) val=0.9 rise=4 targ v(dn) val=0.9 fall=4
    set q_$t = "$&qcycle"
    set wu_$t = "$&wup"
    set wd_$t = "$&wdn"
    meas tran rst_w trig v(xpfd.rst) val=0.9 rise=4 targ v(xpfd.rst) val=0.9 fall=4
    meas tran isup avg i(vpump) from=24n to=32n
    set rs_$t = "$&rst_w"
    set is_$t = "$&isup"
  end

  * up and down currents: extra charge over the extra pulse width, between
  * offsets of 200 and 400 ps where one pulse grows and the other stays at the reset width
  let iupv = 1e6*( $q_1400 - $q_1200 )/( $wu_1400 - $wu_1200 )
  let idnv = -1e6*( $q_600 - $q_800 )/( $wd_600 - $wd_800 )
  let mism = 200*(iupv-idnv)/(iupv+idnv)
  echo "iup_ua_$lev = $&iupv"
  echo "idn_ua_$lev = $&idnv"
  echo "mismatch_pct_$lev = $&mism"

  * least-squares line through -20, 0 and 20 ps; its zero is the static phase error
  let qmean = ( $q_980 + $q_1000 + $q_1020 )/3
  let slope = ( 20*$q_1020 - 20*$q_980 )/800
  let perr = -qmean/slope
  let qm20 = 1e15*$q_980
  let qzero = 1e15*$q_1000
  let qp20 = 1e15*$q_1020
  echo "phase_error_ps_$lev = $&perr"
  echo "q_fc_m20_$lev = $&qm20"
  echo "q_fc_0_$lev = $&qzero"
  echo "q_fc_p20_$lev = $&qp20"
  if sel = 0
    let resetps = 1e12*$rs_1000
    let ppump = -1e3*vddc*$is_1000
    echo "reset_ps = $&resetps"
    echo "p_pump_mw = $&ppump"
  end
  let sel = sel + 1
end

* wide threshold from a 3 ns up pulse at vmid; wide_clr is held high until
* 20 ns, so wide_seen must stay low until then and be set again by a later pulse
alterparam vsel = 0
alterparam toff_ps = 4000
alterparam clrrun = 1
reset
tran 2p 33n 0 10p
meas tran tup_r when v(up)=0.9 rise=4
meas tran twide_r when v(wide)=0.9 rise=4
meas tran seen_cleared find v(wide_seen) at=19.9n
meas tran seen_set find v(wide_seen) at=32.9n
let widens = 1e9*(twide_r-tup_r)
echo "wide_ns = $&widens"
echo "wide_seen_v_cleared = $&seen_cleared"
echo "wide_seen_v_set = $&seen_set"
alterparam clrrun = 0

* hold_arm with the same pulse: the pump must stop within about 2 ns
alterparam hold = 1
reset
tran 2p 33n 0 10p
meas tran th_up when v(up)=0.9 rise=4
meas tran th_off when i(vhold)=100u fall=4
let holdns = 1e9*(th_off-th_up)
echo "hold_stop_ns = $&holdns"

.endc
.end
