* pll: the whole analog loop (parent netlist)
.subckt pll ref clk_out clk_div fb wide wide_seen wide_clr
+ g3 g2 g1 g0 ds3 ds2 ds1 ds0 cal1 cal0 cp_en hold_arm trim1 trim0 out_en vdd vss

* bias and references
xbias ivco icp idiv ic2c ibuf vmid vlo vhi vdd vss bias

* oscillator
xvco tp tn vctrl g3 g2 g1 g0 ds3 ds2 ds1 ds0 ivco vdd vss vco

* divider chain, 4 GHz to fb and clk_div
xdiv2 tp tn d2p d2n idiv vdd vss div2_cml
xc2c d2p d2n c2g ic2c vdd vss cml2cmos
xt1 c2g q1 vdd vss tspc_div2
xt2 q1 q2 vdd vss tspc_div2
xt3 q2 q3 vdd vss tspc_div2
xt4 q3 fb vdd vss tspc_div2
xt5 fb clk_div vdd vss tspc_div2

* phase detector, pump and filter
xpfd ref fb up upb dn dnb wide wide_seen wide_clr vdd vss pfd
xcp up upb dn dnb cp_en hold_arm wide trim1 trim0 cal1 cal0 vmid vlo vhi icp cpo vdd vss cp
xlf cpo vctrl vss loop_filter

* output path
xbuf tp tn bclk ibuf vdd vss out_buf
xgate bclk out_en clk_out vdd vss out_gate
.ends pll
