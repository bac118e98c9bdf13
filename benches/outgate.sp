* outgate: the whole PLL on transistors with the controller RTL co-simulated through d_cosim

.param band=7
.param ds_band=7
.param b3={floor(band/8)} b2={floor(band/4) - 2*floor(band/8)}
.param b1={floor(band/2) - 2*floor(band/4)} b0={band - 2*floor(band/2)}
.param d3={floor(ds_band/8)} d2={floor(ds_band/4) - 2*floor(ds_band/8)}
.param d1={floor(ds_band/2) - 2*floor(ds_band/4)} d0={ds_band - 2*floor(ds_band/2)}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xpll ref clk_out clk_div fb wide wide_seen wide_clr g3 g2 g1 g0 ds3 ds2 ds1 ds0
+ cal1 cal0 cp_en hold_arm trim1 trim0 out_en vdd 0 pll

* next stages: logic clock tree, status inputs of the logic and the 50 fF clock-tree load
xclk clk_div 0 0 vddb vddb clk_tree sky130_fd_sc_hd__buf_4
cclk clk_tree 0 20f
xwide wide 0 0 vddb vddb wide_logic sky130_fd_sc_hd__buf_2
xseen wide_seen 0 0 vddb vddb seen_logic sky130_fd_sc_hd__buf_2
cout clk_out 0 50f

* controller inputs
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic [clk_tree ref seen_logic] [dclk dref dseen] to_logic

* controller, clock to output about that of a kit flip-flop
.model controller d_cosim simulation="ivlng" sim_args=["outgate_ctrl.vvp"] delay=300p
actrl [dclk dref dseen]
+ [dg3 dg2 dg1 dg0 dds3 dds2 dds1 dds0 dcal1 dcal0 dcp_en dhold_arm dtrim1 dtrim0 dout_en dwide_clr dref_lost dlocked]
+ controller

* controller outputs
* d_cosim holds its outputs at 0 through the operating point, so the controller sends each
* bit's change from its start-in-lock value, and a bit that starts high has an inverting bridge.
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_high dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_b3 dac_bridge out_low={vdd*b3} out_high={vdd*(1-b3)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_b2 dac_bridge out_low={vdd*b2} out_high={vdd*(1-b2)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_b1 dac_bridge out_low={vdd*b1} out_high={vdd*(1-b1)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_b0 dac_bridge out_low={vdd*b0} out_high={vdd*(1-b0)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_d3 dac_bridge out_low={vdd*d3} out_high={vdd*(1-d3)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_d2 dac_bridge out_low={vdd*d2} out_high={vdd*(1-d2)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_d1 dac_bridge out_low={vdd*d1} out_high={vdd*(1-d1)} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_logic_d0 dac_bridge out_low={vdd*d0} out_high={vdd*(1-d0)} out_undef={vdd/2} t_rise=100p t_fall=100p
ag3 [dg3] [lg3] from_logic_b3
ag2 [dg2] [lg2] from_logic_b2
ag1 [dg1] [lg1] from_logic_b1
ag0 [dg0] [lg0] from_logic_b0
ads3 [dds3] [lds3] from_logic_d3
ads2 [dds2] [lds2] from_logic_d2
ads1 [dds1] [lds1] from_logic_d1
ads0 [dds0] [lds0] from_logic_d0
alow [dcal1 dcal0 dcp_en dtrim1 dwide_clr dref_lost] [lcal1 lcal0 lcp_en ltrim1 lwide_clr lref_lost] from_logic
ahigh [dhold_arm dtrim0 dout_en dlocked] [lhold_arm ltrim0 lout_en llocked] from_logic_high

* kit buffers give the analog blocks the edges of synthesised logic
xbg3 lg3 0 0 vddb vddb g3 sky130_fd_sc_hd__buf_2
xbg2 lg2 0 0 vddb vddb g2 sky130_fd_sc_hd__buf_2
xbg1 lg1 0 0 vddb vddb g1 sky130_fd_sc_hd__buf_2
xbg0 lg0 0 0 vddb vddb g0 sky130_fd_sc_hd__buf_2
xbds3 lds3 0 0 vddb vddb ds3 sky130_fd_sc_hd__buf_2
xbds2 lds2 0 0 vddb vddb ds2 sky130_fd_sc_hd__buf_2
xbds1 lds1 0 0 vddb vddb ds1 sky130_fd_sc_hd__buf_2
xbds0 lds0 0 0 vddb vddb ds0 sky130_fd_sc_hd__buf_2
xbcal1 lcal1 0 0 vddb vddb cal1 sky130_fd_sc_hd__buf_2
xbcal0 lcal0 0 0 vddb vddb cal0 sky130_fd_sc_hd__buf_2
xbcp lcp_en 0 0 vddb vddb cp_en sky130_fd_sc_hd__buf_2
xbhold lhold_arm 0 0 vddb vddb hold_arm sky130_fd_sc_hd__buf_2
xbtrim1 ltrim1 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_2
xbtrim0 ltrim0 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_2
xbout lout_en 0 0 vddb vddb out_en sky130_fd_sc_hd__buf_2
xbclr lwide_clr 0 0 vddb vddb wide_clr sky130_fd_sc_hd__buf_2

* status flags to their pads
xbflag lref_lost 0 0 vddb vddb ref_lost sky130_fd_sc_hd__buf_2
xblock llocked 0 0 vddb vddb locked sky130_fd_sc_hd__buf_2
cflag ref_lost 0 10f
clock locked 0 10f
