# Arbona controller constraints for the stock flow

current_design arbona_ctrl

# Clocks
create_clock -name clk_div -period 16.0 [get_ports clk_div]
create_clock -name ref -period 8.0 [get_ports ref]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every output drives a wire across the block edge and a gate in the analog blocks or
# the register master, which we take as 20 fF.
set register_inputs [get_ports {reg_sel reg_we reg_addr[*] reg_wdata[*]}]
set analog_outputs [get_ports {band_g[*] band_ds[*] cal[*] cp_en hold_arm icp_trim[*] out_en wide_clr}]
set status_outputs [get_ports {locked ref_lost freq_err cal_fail}]
set register_outputs [get_ports {reg_rdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [concat $register_inputs [get_ports {rst_n wide_seen}]]
set_load 0.02 [all_outputs]

# Port budgets
# Budgets count from the mean clock arrival at our own registers, which stands for the
# arrival at the register master and the analog blocks on the same clk_div net.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_div]

set_input_delay {*}$outside -max 6.0 $register_inputs
set_input_delay {*}$outside -min 1.0 $register_inputs
set_output_delay {*}$outside -max 6.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# Analog and status outputs are levels that must settle within a quarter logic cycle.
# wide_clr and ref_lost also come from falling-edge flops, which leaves them 4 ns.
set_output_delay {*}$outside -max 4.0 [concat $analog_outputs $status_outputs]
set_output_delay {*}$outside -min 0.0 [concat $analog_outputs $status_outputs]

# Asynchronous inputs
# rst_n clears both reset synchronisers (reset_logic, reset_ref) at once and is released
# into them asynchronously. wide_seen is set by the PFD latch close to either edge of
# clk_div and enters through the synchroniser sync_wide. Each gets an input delay of zero
# only so that its path has a start, and a 2 ns bound in place of the recovery, removal,
# setup and hold checks. Every other flop is released by a synchroniser output and is
# timed as usual.
set asynchronous_inputs [get_ports {rst_n wide_seen}]
set_input_delay 0.0 -clock clk_div $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports wide_seen] \
  -to [get_pins {detector.sync_wide.first*/D}]
set_false_path -hold -from $asynchronous_inputs

# Reference domain into clk_div
# The ref/4 toggle (sync_rise, sync_fall), the window gate (sync_gate_rise, sync_gate_fall)
# and the window acknowledge (sync_acknowledge) are launched on the falling edge of ref and
# each enters clk_div through a two-flop synchroniser. Each path to a first stage is bounded
# at 2 ns, well inside the quarter logic cycle that keeps the gate edge away from clk_div.
set ref_to_logic [get_pins {
  monitor.sync_rise.first*/D
  monitor.sync_fall.first*/D
  search.sync_gate_rise.first*/D
  search.sync_gate_fall.first*/D
  search.sync_acknowledge.first*/D
}]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks ref] -to $ref_to_logic
set_false_path -hold -from [get_clocks ref] -to $ref_to_logic

# clk_div into the reference domain
# The window request toggle enters the reference domain through sync_request.
set logic_to_ref [get_pins {search.sync_request.first*/D}]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk_div] -to $logic_to_ref
set_false_path -hold -from [get_clocks clk_div] -to $logic_to_ref

# long_select has no synchroniser. It is set together with the request toggle and is
# steady for two reference cycles before the gate loads it into remaining, so one
# reference period bounds the path.
set window_length [get_cells {search.remaining*}]
set_max_delay 8.0 -ignore_clock_latency -from [get_cells {search.long_select*}] -to $window_length
set_false_path -hold -from [get_cells {search.long_select*}] -to $window_length
