###############################################################################
# Created by write_sdc
###############################################################################
current_design arbona_ctrl
create_clock -name clk_div -period 16.0000 [get_ports {clk_div}]
set_timing_derate -early 0.9500
