* bank_ac: differential admittance of the band bank at 4 GHz over the 16 codes, words as in lock
.include $ROOT/cells/bank.spice

* The tank sits near 0.62 V common mode in the vco bench, and the tank nets carry it here.
.param vcm=0.62

vsup vdd 0 {vdd}

* one bank for each code, gate and drain/source words equal as in lock
.subckt code tp tn vdd b3=0 b2=0 b1=0 b0=0
vg3 g3 0 {b3*vdd}
vg2 g2 0 {b2*vdd}
vg1 g1 0 {b1*vdd}
vg0 g0 0 {b0*vdd}
xbank tp tn g3 g2 g1 g0 g3 g2 g1 g0 vdd 0 bank

* start the divider near its levels, away from the resistors' spurious high-voltage solution
.nodeset v(xbank.voff)=0.65 v(xbank.von)=0.08
.ends code

* differential drive, 1 V across each tank pair
vp0 tp0 0 dc {vcm} ac 0.5
vn0 tn0 0 dc {vcm} ac 0.5 180
xc0 tp0 tn0 vdd code b3=0 b2=0 b1=0 b0=0
vp1 tp1 0 dc {vcm} ac 0.5
vn1 tn1 0 dc {vcm} ac 0.5 180
xc1 tp1 tn1 vdd code b3=0 b2=0 b1=0 b0=1
vp2 tp2 0 dc {vcm} ac 0.5
vn2 tn2 0 dc {vcm} ac 0.5 180
xc2 tp2 tn2 vdd code b3=0 b2=0 b1=1 b0=0
vp3 tp3 0 dc {vcm} ac 0.5
vn3 tn3 0 dc {vcm} ac 0.5 180
xc3 tp3 tn3 vdd code b3=0 b2=0 b1=1 b0=1
vp4 tp4 0 dc {vcm} ac 0.5
vn4 tn4 0 dc {vcm} ac 0.5 180
xc4 tp4 tn4 vdd code b3=0 b2=1 b1=0 b0=0
vp5 tp5 0 dc {vcm} ac 0.5
vn5 tn5 0 dc {vcm} ac 0.5 180
xc5 tp5 tn5 vdd code b3=0 b2=1 b1=0 b0=1
vp6 tp6 0 dc {vcm} ac 0.5
vn6 tn6 0 dc {vcm} ac 0.5 180
xc6 tp6 tn6 vdd code b3=0 b2=1 b1=1 b0=0
vp7 tp7 0 dc {vcm} ac 0.5
vn7 tn7 0 dc {vcm} ac 0.5 180
xc7 tp7 tn7 vdd code b3=0 b2=1 b1=1 b0=1
vp8 tp8 0 dc {vcm} ac 0.5
vn8 tn8 0 dc {vcm} ac 0.5 180
xc8 tp8 tn8 vdd code b3=1 b2=0 b1=0 b0=0
vp9 tp9 0 dc {vcm} ac 0.5
vn9 tn9 0 dc {vcm} ac 0.5 180
xc9 tp9 tn9 vdd code b3=1 b2=0 b1=0 b0=1
vp10 tp10 0 dc {vcm} ac 0.5
vn10 tn10 0 dc {vcm} ac 0.5 180
xc10 tp10 tn10 vdd code b3=1 b2=0 b1=1 b0=0
vp11 tp11 0 dc {vcm} ac 0.5
vn11 tn11 0 dc {vcm} ac 0.5 180
xc11 tp11 tn11 vdd code b3=1 b2=0 b1=1 b0=1
vp12 tp12 0 dc {vcm} ac 0.5
vn12 tn12 0 dc {vcm} ac 0.5 180
xc12 tp12 tn12 vdd code b3=1 b2=1 b1=0 b0=0
vp13 tp13 0 dc {vcm} ac 0.5
vn13 tn13 0 dc {vcm} ac 0.5 180
xc13 tp13 tn13 vdd code b3=1 b2=1 b1=0 b0=1
vp14 tp14 0 dc {vcm} ac 0.5
vn14 tn14 0 dc {vcm} ac 0.5 180
xc14 tp14 tn14 vdd code b3=1 b2=1 b1=1 b0=0
vp15 tp15 0 dc {vcm} ac 0.5
vn15 tn15 0 dc {vcm} ac 0.5 180
xc15 tp15 tn15 vdd code b3=1 b2=1 b1=1 b0=1

.control
set num_threads=1
setplot new
set startdate = "$curplotdate"
ac lin 1 4e9 4e9
let omega = 2*pi*4e9

* capacitance (fF) and Q of each code; the source current flows into its positive node
let cdiff = vector(16)*0
let q = vector(16)*0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let y = -(i(vp$code) - i(vn$code))/2
  let cnow = imag(y)/omega*1e15
  let qnow = imag(y)/real(y)
  let cdiff[$code] = cnow
  let q[$code] = qnow
  echo "c_code$code = $&cnow"
  echo "q_code$code = $&qnow"
end

* bit steps against band 0
let cstep_b0_ff = cdiff[1] - cdiff[0]
let cstep_b1_ff = cdiff[2] - cdiff[0]
let cstep_b2_ff = cdiff[4] - cdiff[0]
let cstep_b3_ff = cdiff[8] - cdiff[0]
let q_min = vecmin(q)
let c_band0_ff = cdiff[0]
let c_band15_ff = cdiff[15]
echo "c_band0_ff = $&c_band0_ff"
echo "c_band15_ff = $&c_band15_ff"
echo "cstep_b0_ff = $&cstep_b0_ff"
echo "cstep_b1_ff = $&cstep_b1_ff"
echo "cstep_b2_ff = $&cstep_b2_ff"
echo "cstep_b3_ff = $&cstep_b3_ff"
echo "q_min = $&q_min"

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
