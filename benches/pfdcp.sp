Arbona pfdcp: cal levels reached through the pump's transmission gates within the controller's wait
* Each cal move is read 0.5 us later, the controller's 32 logic cycles to the next window
* request, against the ladder's own tap. vlo and vhi are each reached from the other end
* and vmid from both, so every level is read after the longest move the controller makes.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: vpump feeds pfd, cp and bias only
vpump vddp 0 {vdd}
vlogic vddl 0 {vdd}

* reference and feedback, 125 MHz through kit inverters, fb 1 ns late as in a search
* They run for the last three cycles of each 0.5 us wait, so a pump pulse that leaks through
* cal shows at the read. Edges earlier in the wait move the read by under 1 uV (scratch run, tt, -40 C).
vrefs refs 0 pwl(0 {vdd} 480n {vdd} 480.05n 0 484n 0 484.05n {vdd} 488n {vdd} 488.05n 0 492n 0
+ 492.05n {vdd} 496n {vdd} 496.05n 0 499.95n 0 500n {vdd}) r=0 td=20n
vfbs fbs 0 pwl(0 {vdd} 481n {vdd} 481.05n 0 485n 0 485.05n {vdd} 489n {vdd} 489.05n 0 493n 0
+ 493.05n {vdd} 497n {vdd} 497.05n 0 499.95n 0 500n {vdd}) r=0 td=20n
xiref refs 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
xifb fbs 0 0 vddl vddl fb sky130_fd_sc_hd__inv_2

* controller pins through kit inverters (source high gives pin low)
* cal: 11 until 20 ns, then 10, 11, 01, 10, 01 every 0.5 us; pump enabled, hold_arm low, trim 01
ven ens 0 0
vhold_arm holds 0 {vdd}
vtrim1 t1s 0 {vdd}
vtrim0 t0s 0 0
vclr clrs 0 0
vcal1 c1s 0 pwl(0 0 1020n 0 1020.1n {vdd} 1520n {vdd} 1520.1n 0 2020n 0 2020.1n {vdd})
vcal0 c0s 0 pwl(0 0 20n 0 20.1n {vdd} 520n {vdd} 520.1n 0 1520n 0 1520.1n {vdd} 2020n {vdd} 2020.1n 0)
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

.options method=trap

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
setplot const

* The operating point starts at vhi (cal 11), so Cz and Cp begin settled there.
tran 10p 2520n 0 1n

meas tran vc_lo_far find v(vctrl) at=519n
meas tran vr_lo_far find v(vlo) at=519n
meas tran vc_hi_far find v(vctrl) at=1019n
meas tran vr_hi_far find v(vhi) at=1019n
meas tran vc_mid_hi find v(vctrl) at=1519n
meas tran vr_mid_hi find v(vmid) at=1519n
meas tran vc_lo_mid find v(vctrl) at=2019n
meas tran vr_lo_mid find v(vlo) at=2019n
meas tran vc_mid_lo find v(vctrl) at=2519n
meas tran vr_mid_lo find v(vmid) at=2519n
let e_vlo = 1e3*(vc_lo_far - vr_lo_far)
let e_vhi = 1e3*(vc_hi_far - vr_hi_far)
let e_vmid_from_vhi = 1e3*(vc_mid_hi - vr_mid_hi)
let e_vlo_from_vmid = 1e3*(vc_lo_mid - vr_lo_mid)
let e_vmid_from_vlo = 1e3*(vc_mid_lo - vr_mid_lo)
echo "cal_vctrl_err_mv_vlo = $&e_vlo"
echo "cal_vctrl_err_mv_vhi = $&e_vhi"
echo "cal_vctrl_err_mv_vmid_from_vhi = $&e_vmid_from_vhi"
echo "cal_vctrl_err_mv_vlo_from_vmid = $&e_vlo_from_vmid"
echo "cal_vctrl_err_mv_vmid_from_vlo = $&e_vmid_from_vlo"

* worst distance
let worst = abs(e_vlo)
if abs(e_vhi) > worst
  let worst = abs(e_vhi)
end
if abs(e_vmid_from_vhi) > worst
  let worst = abs(e_vmid_from_vhi)
end
if abs(e_vlo_from_vmid) > worst
  let worst = abs(e_vlo_from_vmid)
end
if abs(e_vmid_from_vlo) > worst
  let worst = abs(e_vmid_from_vlo)
end
echo "cal_err_mv = $&worst"

* a new plot carries the time now; the tran plot carries its start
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
