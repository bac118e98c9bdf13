# Controller

The controller `arbona_ctrl` is a small synchronous design that finds the oscillator's band, closes the loop, declares lock from phase, opens the output gate and then watches the loop and the reference. It runs on `clk_div` (62.5 MHz in lock), which the divider chain makes from the tank. The oscillator runs before reset is released, so the logic always has a clock. A few flops run on the falling edge of `ref` to time the count windows and to give the reference monitor something to watch.

The RTL is in `rtl/`, one module a file:

| Module | Contents |
|---|---|
| `arbona_ctrl` | top level, reset synchronisers |
| `sequencer` | the state machine, bank and `cal` sequences, output flags |
| `band_search` | count window (reference-domain gate, both-edge counter) and the search decisions |
| `lock_detect` | `wide_seen` sampling and `wide_clr`, lock, slip and frequency checks |
| `ref_monitor` | reference toggle and the `ref_lost` flag |
| `regs` | register port |
| `synchroniser` | two-flop synchroniser on either clock edge |

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `clk_div` | in | 1 | logic clock, tank ÷ 64 |
| `rst_n` | in | 1 | reset, asserted low asynchronously, released synchronously |
| `ref` | in | 1 | 125 MHz reference (an escaped identifier, `\ref `, because `ref` is a SystemVerilog keyword) |
| `wide_seen` | in | 1 | the pfd's latch of `wide` |
| `reg_sel`, `reg_we` | in | 1 | register select and write enable |
| `reg_addr` | in | 4 | register address |
| `reg_wdata` | in | 8 | register write data |
| `reg_rdata` | out | 8 | register read data |
| `band_g` | out | 4 | bank gate word |
| `band_ds` | out | 4 | bank drain/source word |
| `cal` | out | 2 | 00 pump loop, 01 `vmid`, 10 `vlo`, 11 `vhi` |
| `cp_en` | out | 1 | pump enable |
| `hold_arm` | out | 1 | lets `wide` stop the pump |
| `icp_trim` | out | 2 | pump current trim, 01 nominal |
| `out_en` | out | 1 | opens the output gate |
| `wide_clr` | out | 1 | clears `wide_seen` while high |
| `locked`, `ref_lost`, `freq_err`, `cal_fail` | out | 1 | status flags |

Every output is driven from a flop in the `clk_div` domain except `wide_clr`, which is the XOR of two flops, and `ref_lost`, which is the OR of two flags (see below). After reset `band_g` = `band_ds` = 1000, `cal` = 01, `icp_trim` = 01 and every other output is low.

## Clocks and reset

All of the control logic runs on the rising edge of `clk_div`. Three small groups of flops run on other edges:

- the window gate and the reference toggle run on the falling edge of `ref`,
- the second half of the both-edge counter, a copy of the reference toggle and of the window gate, one of the two reference trackers and one flop of `wide_clr` run on the falling edge of `clk_div`.

In lock the rising edges of `ref` and `clk_div` coincide, and every other rising edge of `ref` falls on a falling edge of `clk_div`. No reference-domain signal is therefore launched on the rising edge of `ref`. Launched on the falling edge, a reference-domain signal changes a quarter logic cycle (4 ns) away from both edges of `clk_div`, so in lock no synchroniser ever samples it while it switches.

`rst_n` resets every flop asynchronously. It is released through a two-flop synchroniser in each domain (on the rising edge of `clk_div` and on the falling edge of `ref`). The reference domain stays in reset until `ref` runs.

## Clock-domain crossings

Every signal between `clk_div` and `ref`, and every asynchronous input, enters its new domain through a two-flop synchroniser, with one exception that is held steady while it is sampled:

| Signal | From | To | Synchroniser | Reason |
|---|---|---|---|---|
| window request toggle (`request`) | `clk_div` rise | `ref` fall | `search.sync_request` | starts a window in the reference domain |
| window length select (`long_select`) | `clk_div` rise | `ref` fall | none | set with the request toggle and steady for two reference cycles when the toggle emerges |
| window gate (`gate`) | `ref` fall | `clk_div` rise and fall | `search.sync_gate_rise`, `search.sync_gate_fall` | each edge counts while its own copy is high |
| window acknowledge toggle (`acknowledge`) | `ref` fall | `clk_div` rise | `search.sync_acknowledge` | marks the end of a window |
| reference toggle (`ref_divider[1]`, `ref` ÷ 4) | `ref` fall | `clk_div` rise and fall | `monitor.sync_rise`, `monitor.sync_fall` | the monitor samples it every half logic cycle |
| `wide_seen` | pfd latch | `clk_div` rise | `detector.sync_wide` | it can rise close to either edge of `clk_div`, because the `fb` edges that end `wide` are the edges of `clk_div` |
| `rst_n` | pad | `clk_div` rise, `ref` fall | `reset_logic`, `reset_ref` | asynchronous assertion, synchronous release |

In `flow/constraint.sdc` each path into a first synchroniser stage gets `set_max_delay 2.0 -ignore_clock_latency` and `set_false_path -hold`, in place of the setup (or recovery) and hold checks between unrelated edges. The 2 ns bound keeps a reference-domain edge well inside the quarter logic cycle (4 ns) that separates it from the edges of `clk_div` in lock. `long_select` into `search.remaining` gets one reference period (8 ns). We use no clock groups, so a new crossing that is missing from the SDC is still timed between the two clocks and shows up in the `clk_div` or `ref` path group of the reports. The flops that leave reset through `reset_logic` and `reset_ref` have ordinary recovery and removal checks in their own domain.

A few paths run from one edge of `clk_div` to the other and are timed as half-cycle paths: the counter clear into the falling-edge counter, the rising-edge copies of `gate_fall` and `count_fall`, the copies of the reference toggle that each edge reads from the other, the falling-edge flag inside `ref_lost`, and the two flops that make `wide_clr`. The adder and the search decisions read only the rising-edge copies, so none of them is on a half-cycle path.

## Normal operation

After reset the controller searches the band with `cal` at `vmid`, closes the loop (`cal` = 00, `cp_en` = 1), waits for phase lock, raises `locked` and `out_en` together, and then watches. The search and its waits take about 22 to 24 µs from the release of `rst_n` to the closing of the loop (16.4 µs of windows, four or five bank changes of about 1.1 µs, the first `cal` wait and the handshakes), and lock follows once the loop has settled and 64 clean samples have been seen.

### Bank changes and waits

Every band change follows the same steps:

1. `band_ds` takes the new word, for the cells that turn on and the cells that turn off alike.
2. Five logic cycles (80 ns) later the bits of `band_g` that fall are cleared.
3. One logic cycle later the bits of `band_g` that rise are set, so `band_g` = `band_ds` again.
4. The next window is requested 60 logic cycles (960 ns) after step 3.

A cell turning off has its terminals lifted to the off-state bias during the lead while its switch is still on, so the switch opens with no junction forward biased. A cell turning on keeps its terminals at that bias until its gate rises, and its bias stack then takes them to the on level within a few ns. The gates break before they make: with a cell closing while another was still opening, the two capacitances added up for a few tank cycles and the amplitude fell to 78 % at ss. A `cal` move alone is followed by a wait of 32 logic cycles (0.5 µs) before the next window request. When a bank change and a `cal` move happen together, the bank change's 60 cycles cover both. The wait is counted up to the window request, and the reference-domain gate opens two to three reference cycles after the request, so the tank never counts earlier than 960 ns after the rising gates.

No restart and no register write interrupts steps 2 and 3, so `band_g` never holds a cell on whose `band_ds` is low.

### Count windows

A window is timed in the reference domain. Its gate opens on a falling edge of `ref` and closes exactly W reference cycles later (W = 256 or 512). Both edges of `clk_div` are counted while the gate is open, by a rising-edge counter and a falling-edge counter. The falling-edge counter and its gate copy are copied on the rising edge, and the sum and the end of the window are taken from those copies, so the adder and the search decisions behind it have a full logic cycle. A count of W therefore means 4.000 GHz, and one count is 4 GHz / W (15.6 MHz at 256, 7.8 MHz at 512). For example, a tank at 4.054 GHz gives about 259 counts in a 256-cycle window.

The clock-domain side requests a window only when the previous one has ended in the reference domain and both gate copies are low. A window cut short by a missing reference therefore drains first when the reference returns (up to 512 reference cycles), and its tail is never counted as a new window. The result is ready 2.5 to 3.5 logic cycles (40 to 56 ns) after the gate closes, depending on where the gate's edge falls between the edges of `clk_div`. Each half counter saturates at 1023.

### Band search

Band 0 (all cells off) is the highest band. A band that counts above W is too fast and needs more capacitance, so the bit under trial is kept. A count of W or less clears it.

1. Bits 3 to 0 are tried MSB first, each on a 256-cycle window. The first trial is band 1000, which is already in the bank after reset.
2. The band of the last trial (always odd) is counted again on a 512-cycle window. If its 256-cycle count was above 256, its neighbour across 4.000 GHz is the next slower band, otherwise the next faster one.
3. The neighbour is counted on a 512-cycle window, and the band whose count is nearer 512 is kept. A tie keeps the neighbour, which is already in the bank. The kept band is put back in the bank if needed.
4. If the kept band is 0 and its count is below 512, it is counted again with `cal` = 11 (`vhi`). If it is 15 and its count is above 512, it is counted with `cal` = 10 (`vlo`). Band 15 fast on its first 512-cycle count has no slower neighbour and goes straight to this check.

As an illustration, take a straight band curve through 4.517 GHz at band 0 and 3.648 GHz at band 15. Band 1000 (4.054 GHz) counts about 259 and keeps bit 3. Band 1100 (3.822 GHz) counts about 245 and clears bit 2. Band 1010 (3.938 GHz) counts about 252 and clears bit 1. Band 1001 (3.996 GHz) counts about 256, which is not above 256. The final step then counts band 1001 at about 511 and band 1000 at about 519, and keeps band 1001.

A search takes four 256-cycle windows, two 512-cycle windows and up to five bank changes.

### Lock

The pfd holds `wide` in its latch `wide_seen`. We never sample `wide` itself, because it falls with the `fb` edge that also clocks the logic. `wide_clr` is high from every rising edge of `clk_div` to the next falling edge, and `wide_seen` is sampled on the rising edge through two flops, so each sample holds what the latch caught in the second half of the previous cycle. A `wide` pulse that lies wholly inside the first half of a cycle is lost. With a phase error of one sign the `fb` edge at one of the two `clk_div` edges always leaves its pulse outside the clear, so a steady error is seen in every cycle.

After the loop is closed the controller counts consecutive samples with `wide_seen` low. After 64 of them (128 reference cycles) it raises `locked` and `out_en` in the same cycle, sets `hold_arm` to the CTRL bit, and clears `freq_err`. If lock is not reached within 2500 logic cycles (40 µs) of closing the loop, `freq_err` is set and the search starts again.

### Watching

In lock the controller checks three things:

| Check | Rule | Action |
|---|---|---|
| phase slip | `wide_seen` in 8 consecutive samples with `ref_lost` low (the run clears while `ref_lost` is set) | `locked` and `out_en` fall, search restarts |
| frequency | windows of 512 reference cycles back to back, a window is off when its count is below 510 or above 514 (more than 0.5 %, 2.6 counts), two off windows in a row | `freq_err` is set, `locked` and `out_en` fall, search restarts |
| reference | `ref_lost` | holdover |

A restart from lock parks the output at once, moves `cal` to `vmid` and turns the pump off in the next cycle, and begins the search with band 1000. Its first window may wait for the interrupted frequency window to end (up to 4 µs).

### Reference monitor

The monitor divides `ref` by four on its falling edge and samples that toggle on both edges of `clk_div` through two-flop synchronisers, which gives one sample every half logic cycle. With the reference present the toggle changes every 16 ns, so in lock it changes between every second sample. Two trackers, one on each edge of `clk_div`, count consecutive equal samples, and each raises its flag when the run reaches three steps. Each tracker reads the other edge's newest sample across a half cycle, so every sample is judged three half cycles after it was taken. `ref_lost` is the OR of the two flags. In lock it rises about 6 reference cycles after the first missing edge of `ref` at worst, whichever edge and divider phase the stop falls on. Away from lock the latency grows with the `clk_div` period, to about 7 reference cycles at 57 MHz (band 15 at tt). Up to a `clk_div` of about 85 MHz with a duty cycle within 40 to 60 %, a present reference can never make a run of three, even with one sample resolved late by a synchroniser. Each flag clears after 16 consecutive cycles of its clock without such a run. The reference domain leaves reset a few cycles after the logic, so the runs are held at zero for the first 8 logic cycles after reset. A reference that is missing from the start is flagged about 10 logic cycles after reset.

### Holdover

With `hold_arm` set in lock, the pfd's `wide` stops the pump within a few nanoseconds of a missing reference edge, before the monitor can react. When `ref_lost` rises in lock, the controller parks the output (`out_en` low, `locked` low) and holds `vctrl`: `cal` stays 00, `cp_en` stays high, `hold_arm` stays set, and no search starts while `ref_lost` is set.

When the reference returns, we wait for lock again from the held `vctrl` rather than searching. The tank has barely moved, and a new search would cost about 25 µs and move `vctrl` back to `vmid`. The returning edges have an arbitrary phase against `fb`, so `hold_arm` is cleared first, otherwise `wide` would keep the pump off and the loop could never pull the phase in. Lock is then declared as after a search (64 clean samples, 2500-cycle timeout). On lock `out_en` and `locked` rise and `hold_arm` is set again. A timeout sets `freq_err` and restarts the search. A second loss of the reference during this wait returns to holdover.

When the reference is missing outside lock (during a search window, at the end of a settle wait or while waiting for lock), any running window is discarded, `cal` goes to `vmid` with the pump off, and the search starts again from band 1000 once `ref_lost` has cleared. A settle wait itself is not cut short, but no window starts and the loop is not closed while `ref_lost` is set.

### Calibration failure

When the end check at `vhi` still counts below 512 (band 0) or the check at `vlo` still counts above 512 (band 15), `cal_fail` is set. The controller stays in that end band, closes the loop and waits for lock as usual, so `locked` can rise only if the loop really reaches phase lock there. `cal_fail` clears when the sequencer starts again.

## Registers

Registers are 8 bits wide. A write takes effect on the rising edge of `clk_div` when `reg_sel` and `reg_we` are both high. `reg_rdata` is registered and shows the register addressed at the previous rising edge, whatever `reg_sel`. Unused bits and addresses read as 0, and writes to them are ignored.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | 1 | enable |
| | | 1 | 0 | manual band enable |
| | | 2 | 0 | start in lock (with bit 1) |
| | | 3 | 1 | `hold_arm` enable |
| 0x1 | BAND | 3:0 | 1000 | manual band |
| 0x2 | TRIM | 2 | 0 | `icp_trim` override enable |
| | | 1:0 | 01 | `icp_trim` override value |
| 0x3 | STATUS | 0 | 0 | `locked` (read only) |
| | | 1 | 0 | `ref_lost` (read only) |
| | | 2 | 0 | `freq_err` (read only) |
| | | 3 | 0 | `cal_fail` (read only) |
| | | 7:4 | 1000 | band in use (`band_g`, read only) |
| 0x4 | COUNT | 7:0 | 0 | low byte of the last window count, search or watch (read only) |

`icp_trim` is 01 unless the override is enabled. It follows TRIM one cycle after the write.

### Manual band and start in lock

With CTRL bit 1 set, the manual band replaces the search. The band is applied with the usual bank sequence and `cal` at `vmid`, and after the settle wait (60 cycles after a bank change, 32 after the `cal` move alone) the loop is closed and the controller waits for lock as after a search. A loss of lock, a frequency error or a timeout goes back to the manual band, never to a search.

With bits 1 and 2 set, the manual band is applied with the bank sequence (seven logic cycles if it differs from the band in use, none otherwise) but without the settle wait, `cal` is not moved to `vmid`, and then in one cycle `cal` goes to 00, `cp_en`, `locked` and `out_en` rise and `hold_arm` follows CTRL bit 3. The controller then watches as in normal lock. Start in lock is used once for each register write that selects it. After a loss of lock the controller takes the manual path and waits for real lock.

### Writes while running

Any write is safe at any time. A write to CTRL that changes bit 0, 1 or 2, or a write to BAND that changes the manual band while bit 1 is set, restarts the sequencer. A restart parks the output and clears `locked`, but it waits for a bank change in progress to finish its gate steps. With enable cleared the controller is idle, with `cal` at `vmid`, the pump off, the output parked and the band left as it is. Setting enable again starts a new search (or the manual path). Writes to CTRL bit 3 change `hold_arm` in the next cycle while the controller is in lock or holdover. Writes to TRIM change `icp_trim` directly and restart nothing.

## Timing summary

| Step | Logic cycles | Time in lock |
|---|---|---|
| reset release to the first window request | about 37 | 0.6 µs |
| `band_ds` change to falling `band_g` bits | 5 | 80 ns |
| falling to rising `band_g` bits | 1 | 16 ns |
| rising `band_g` bits to window request | 60 | 960 ns |
| `cal` move to window request | 32 | 512 ns |
| binary window | 256 reference cycles | 2.048 µs |
| final, end-check and watch window | 512 reference cycles | 4.096 µs |
| lock | 64 clean samples | 1.024 µs |
| lock timeout after closing the loop | 2500 | 40 µs |
| phase slip | 8 samples | 128 ns |
| `ref_lost` after the first missing edge | about 6 reference cycles at worst | 48 ns |
| `ref_lost` release | 16 | 256 ns |

## Checks

Lint and synthesis are run from the repository root:

```
verilator --lint-only -Wall --top-module arbona_ctrl rtl/*.sv
yosys -p "read_slang rtl/*.sv --top arbona_ctrl; synth -top arbona_ctrl; check -assert"
```

Both are clean. Yosys prints one message from ABC ("The network is combinational"), which ABC's `scorr` step gives because Yosys hands it only the combinational logic between flops.

The reset test (`tests/logic/reset_tb.sv`) runs in Icarus with both clocks running and every input known. It asserts `rst_n` for eight logic cycles, releases it, and watches all 13 output ports on both edges of `clk_div` for 400 logic cycles. A port counts as unknown if any of its bits is ever x or z in that time. `python3 -m arbona.reset_check` builds and runs it and prints `reset_unknowns`, which must be 0.

The planted fault `tests/faults/rtl_gate_before_ds.patch` reverses the two steps of the bank sequence, so `band_g` moves a cell six cycles before its `band_ds`.

## Place and route

`flow/run.sh` runs the stock OpenROAD flow for sky130hd (the Makefile under `$FLOW_HOME`) with `flow/config.mk` into the folder it is given, at two cores. Yosys reads `rtl/*.sv` through its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), and the flow places, builds the clock tree, routes and extracts the controller at 35 % core utilisation. The die is 188 µm square and holds about 1,350 cells (221 flops), 13,500 µm² of cell area in all. A whole run takes about 5.5 minutes. `python3 -m arbona.flow` runs it under `$SIGNOFF_DIR` and reads the figures back from the flow's own reports. With a folder as its argument it reads a finished run there instead.

The flow times two Liberty corners in one session. The kit has no view at 1.71 V or 125 °C, so we take the nearest views that are no easier than the specification:

| Corner | Liberty | Specification end | Judged by it |
|---|---|---|---|
| slow | `ss_100C_1v60` | 1.71 V, 125 °C | setup, recovery |
| fast | `ff_n40C_1v95` | 1.89 V, −40 °C | hold, removal |

The 0.11 V supply deficit of the slow view costs more delay than the missing 25 °C would. Every figure is the worst over both corners.

The SDC clocks `clk_div` at 16.0 ns and `ref` at 8.0 ns and applies a 5 % derate on cells and nets (early 0.95, late 1.05). Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold. Port budgets count from the mean clock arrival at the controller's registers, which stands for the arrival at the register master and the analog blocks on the same `clk_div` net:

| Ports | Input delay (min, max) | Output delay (min, max) |
|---|---|---|
| `reg_sel`, `reg_we`, `reg_addr`, `reg_wdata` | 1.0 ns, 6.0 ns | |
| `reg_rdata` | | 0.0 ns, 6.0 ns |
| `band_g`, `band_ds`, `cal`, `cp_en`, `hold_arm`, `icp_trim`, `out_en`, `wide_clr` | | 0.0 ns, 4.0 ns |
| `locked`, `ref_lost`, `freq_err`, `cal_fail` | | 0.0 ns, 4.0 ns |
| `rst_n`, `wide_seen` | asynchronous, 2 ns bound | |

Inputs are driven by a `buf_2` and every output carries 20 fF. The analog outputs are levels, and the 4 ns budget leaves room for `wide_clr` and `ref_lost`, which are also launched from the falling edge of `clk_div`.

The stock flow repairs timing against the SDC as it stood before the clock tree. We skip that repair (`SKIP_CTS_REPAIR_TIMING = 1`) and, in `flow/post_cts.tcl`, source the SDC again once the tree is built, then repair and legalise. The repair margins are 0.5 ns for setup and 0.1 ns for hold. Adders are left to ABC (`ADDER_MAP_FILE` empty). Both settings were chosen while `count_sum` still had half a logic cycle (`doc/failures/flow-half-cycle-count.md`), and neither is needed now (see below).

### Results

| Row | Figure | Limit |
|---|---|---|
| worst setup slack (`logic_setup_slack`) | 0.722 ns (slow) | ≥ 0 |
| worst hold slack (`logic_hold_slack`) | 0.109 ns (fast) | ≥ 0 |
| routing violations after detailed routing (`logic_route`) | 0 | 0 |
| derate applied (`logic_derate`) | 5 % | ≥ 5 % |

The figures come from `signoff sim signoff/arbona.toml flow` on the RTL in this tree, with the routed netlist and RCX parasitics. The derate is read back from the SDC that the flow wrote after routing, and the slack from `6_corner_slack.rpt`, which `flow/final_corners.tcl` writes at the end of the flow with every path group at each corner.

The worst setup path is now the window request toggle into its first synchroniser stage in the reference domain (`search.request` to `search.sync_request.first`). It is held to the 2 ns crossing bound, and a single flop's clock-to-output time (0.87 ns) and setup time (0.41 ns) leave 0.72 ns of it. The worst path inside `clk_div` is the `ref_lost` output at 1.66 ns. The count path runs from `count_rise` or `count_fall_held` through `count_sum` into the search's `stage` register and has a full logic cycle, with 6.65 ns of slack at the slow corner (`report_checks` on the routed design with its RCX parasitics). The half-cycle copy from `count_fall` into `count_fall_held` has 6.69 ns.

Two scratch runs of `flow/run.sh` on the same RTL checked the flow settings that the old half-cycle path needed. With `SETUP_SLACK_MARGIN = 0.2` every slack in `6_corner_slack.rpt` came out exactly as above. With the platform's ripple-carry adder map put back (`ADDER_MAP_FILE` set to `cells_adders_hd.v`, margin 0.5 ns), setup was 0.722 ns and hold 0.097 ns with no routing violations. Each setting was tried on its own, and each can go back to the platform's default.
