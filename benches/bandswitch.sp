* bandswitch: MSB switched on and off with separate gate and drain/source control
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vco.spice

* ds3 leads g3 by 8 logic cycles of 16 ns on the way on, and trails it on the way off
.param t_ds_on=40n t_g_on=168n t_g_off=260n t_ds_off=388n t_edge=0.2n

vsup vdd 0 {vdd}
vvco vddvco 0 {vdd}

xbias ibp icp idiv ic2c ibuf vmid vlo vhi vdd 0 bias
ricp icp 0 10k

vc vcs 0 {vdd/2}
xrc vcs vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=3

* band 7 (0111) is the band nearest 4 GHz with the MSB off
vg3 pg3 0 pwl(0 0 {t_g_on} 0 {t_g_on+t_edge} {vdd} {t_g_off} {vdd} {t_g_off+t_edge} 0)
vds3 pds3 0 pwl(0 0 {t_ds_on} 0 {t_ds_on+t_edge} {vdd} {t_ds_off} {vdd} {t_ds_off+t_edge} 0)
vlow plow 0 {vdd}
xbg3 pg3 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_2
xbds3 pds3 0 0 vdd vdd ds3 sky130_fd_sc_hd__buf_2
xbg2 plow 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_2
xbg1 plow 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_2
xbg0 plow 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_2
xbds2 plow 0 0 vdd vdd ds2 sky130_fd_sc_hd__buf_2
xbds1 plow 0 0 vdd vdd ds1 sky130_fd_sc_hd__buf_2
xbds0 plow 0 0 vdd vdd ds0 sky130_fd_sc_hd__buf_2

xvco tp tn vctrl g3 g2 g1 g0 ds3 ds2 ds1 ds0 ibp vddvco 0 vco

xdiv tp tn dp dn idiv vdd 0 div2_cml
xc2c dp dn c2cout ic2c vdd 0 cml2cmos
xobuf tp tn bufout ibuf vdd 0 out_buf
cbufout bufout 0 20f

.ic v(tp)=1.1 v(tn)=0.7
.options method=trap

.control
set num_threads=1
setplot const
let amin = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam t_ds_on = 168n
    alterparam t_ds_off = 260n
    reset
  end
  tran 5p 520n 0 5p
  let vd = v(tp) - v(tn)

* smallest peak over 2 ns windows after start-up
  let amp = 10
  let tw = 30e-9
  while tw < 518e-9
    let tw2 = tw + 2e-9
    meas tran wmax max vd from=$&tw to=$&tw2
    meas tran wmin min vd from=$&tw to=$&tw2
    let wamp = (wmax - wmin)/2
    if wamp < amp
      let amp = wamp
    end
    let tw = tw2
  end
  let const.amin[const.run] = amp

* MSB drain/source level just before its gate rises
  meas tran vdsg avg v(xvco.xbank.dp3) from=158n to=168n

* frequency before and after each edge, 40 cycles or more a window
  meas tran ta when vd=0 rise=1 td=25n
  meas tran tb when vd=0 rise=41 td=25n
  let f1 = 40/(tb - ta)/1e9
  meas tran ta when vd=0 rise=1 td=120n
  meas tran tb when vd=0 rise=41 td=120n
  let f2 = 40/(tb - ta)/1e9
  meas tran ta when vd=0 rise=1 td=210n
  meas tran tb when vd=0 rise=41 td=210n
  let f3 = 40/(tb - ta)/1e9
  meas tran ta when vd=0 rise=1 td=330n
  meas tran tb when vd=0 rise=41 td=330n
  let f4 = 40/(tb - ta)/1e9
  meas tran ta when vd=0 rise=1 td=470n
  meas tran tb when vd=0 rise=41 td=470n
  let f5 = 40/(tb - ta)/1e9
  if run = 0
    echo "amp_min_seq_v = $&amp"
    echo "ds_at_gate_seq_v = $&vdsg"
    echo "f_seq_before_ghz = $&f1"
    echo "f_seq_ds_on_ghz = $&f2"
    echo "f_seq_on_ghz = $&f3"
    echo "f_seq_gate_off_ghz = $&f4"
    echo "f_seq_off_ghz = $&f5"
  else
    echo "amp_min_together_v = $&amp"
    echo "ds_at_gate_together_v = $&vdsg"
    echo "f_tog_before_ghz = $&f1"
    echo "f_tog_on_ghz = $&f3"
    echo "f_tog_off_ghz = $&f5"
  end
  setplot const
  destroy all
  let run = run + 1
end
.endc
.end
