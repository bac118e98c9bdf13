# Arbona datasheet

Arbona multiplies a 125 MHz reference by 32 to 4.000 GHz. The figures below are at the four
corners tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high), ff
(1.89 V, −40 °C, low) and cold (ss transistors, 1.71 V, −40 °C, resistors and capacitors
high). The short block rows (start-up, device ratings, `clk_out` duty, `cal` error) run at
−40 and 125 °C at tt, ss and ff instead, and ss at −40 °C is the cold corner. The band bank is drawn (`layout/bank.tcl`), and every bench that holds
it simulates its extraction (capacitance only). The other blocks are the schematic netlists
in `cells/`, with junction areas and estimated wire loads. So every oscillator, loop and
output figure below is from the extracted bank with the other blocks as schematics.

Every figure of the tables below comes from the clean-clone CI run of commit 07d79e7, unless
a table names another run. Each table names its run. The tables are written into `doc/datasheet.tmpl.md` by `doc/datasheet_fill.py` from the
runs' logs, so this file is generated. Model figures are estimates from simulated block sensitivities and device noise,
because ngspice simulates no noise in a running loop. Figures of design decks that sign-off
does not run say so.

## Specification at every corner

Each row of the specification, with the worst figure at each corner. A row that the
specification states at one corner shows a dot at the others. The mismatch row gives the
worst of its ten samples at each corner. The flow's rows are timed at the flow's own slow
and fast Liberty corners and shown under tt.

| Row | Unit | tt | ss | ff | cold | Limit | Run |
|---|---|---|---|---|---|---|---|
| `coverage_low` | GHz | 3.583 | 3.548 | 3.578 | 3.559 | ≤ 3.9 | vco bench, extracted bank |
| `coverage_high` | GHz | 4.198 | 4.224 | 4.128 | 4.241 | ≥ 4.1 | vco bench, extracted bank |
| `band_overlap` | MHz | 108.3 | 89.98 | 119.9 | 88.93 | ≥ 1 | vco bench, extracted bank |
| `lock_time` | us | 24.21 | 23.21 | 23.59 | 23.06 | ≤ 30 | model bench (model on simulated blocks) |
| `loop_bandwidth` | MHz | 2.019 | 1.937 | 2.169 | 1.863 | ≥ 1.5 and ≤ 2.5 | model bench (model on simulated blocks) |
| `phase_margin` | deg | 61.69 | 63.75 | 59.82 | 63.78 | ≥ 55 | model bench (model on simulated blocks) |
| `loop_bandwidth_typical` | MHz | 2.019 | · | · | · | ≥ 1.5 and ≤ 2.5 | model bench (model on simulated blocks) |
| `jitter` | ps | 0.9602 | 1.048 | 0.9098 | 0.9616 | ≤ 1.5 | model bench (model on simulated blocks) |
| `jitter_stretch` | ps | 0.9602 | 1.048 | 0.9098 | 0.9616 | ≤ 1.2 (stretch) | model bench (model on simulated blocks) |
| `reference_spur` | dBc | -74.68 | -75 | -73.23 | -84.55 | ≤ -42 | pump bench, extracted bank |
| `static_phase_error` | ps | 13.55 | 12.41 | 16.54 | 8.4 | ≤ 80 | pump bench, extracted bank |
| `static_phase_error_mismatch` | ps | 33.97 (sample 1, worst of 10) | 35.14 (sample 1, worst of 10) | 32.47 (sample 1, worst of 10) | 29.8 (sample 1, worst of 10) | ≤ 80 | pump bench, extracted bank |
| `missing_reference` | cycles | 6.102 | 6.114 | 6.088 | 6.117 | ≤ 8 | outgate bench, extracted bank, RTL |
| `output_pulse` | % | 47.32 | 44.81 | 47.05 | 44.13 | ≥ 40 | outgate bench, extracted bank, RTL |
| `lock_typical` | us | 1.047 | · | · | · | ≤ 5 | loop bench, extracted bank |
| `lock_corners` | us | 1.047 | 1.311 | 0.775 | 1.199 | ≤ 5 | loop bench, extracted bank |
| `transistor_count` | cycles | 0 | 0 | 0 | 0 | ≤ 0 | loop bench, extracted bank |
| `transistor_correction` | % | 92.59 | 85.53 | 98.37 | 80.28 | ≥ 5 | loop bench, extracted bank |
| `model_agreement` | % | 12.21 | 14.48 | 11.46 | 12.57 | ≤ 20 | loop bench, extracted bank |
| `power` | mW | 14.76 | · | · | · | ≤ 36 | loop bench, extracted bank |
| `logic_bench` | checks | 0 | · | · | · | ≤ 0 | logic bench (RTL) |
| `logic_reset` | outputs | 0 | · | · | · | ≤ 0 | logic bench (RTL) |
| `logic_setup_slack` | ns | 0.695 | · | · | · | ≥ 0 | flow bench (routed netlist) |
| `logic_hold_slack` | ns | 0.091 | · | · | · | ≥ 0 | flow bench (routed netlist) |
| `logic_route` | violations | 0 | · | · | · | ≤ 0 | flow bench (routed netlist) |
| `logic_derate` | % | 5 | · | · | · | ≥ 5 | flow bench (routed netlist) |
| `landing_error` | MHz | 27.6 | 29.45 | 22.77 | 29.67 | ≤ 36 | vco bench, extracted bank |
| `tuning_reach` | MHz | 83.65 | 73.01 | 87.93 | 72.86 | ≥ 66 | vco bench, extracted bank |
| `kvco_spread` | % | 3.484 | 6.208 | 6.571 | 5.183 | ≤ 12 | vco bench, extracted bank |
| `holdover_droop` | mV | 15.05 | 16.41 | 10.17 | 15.31 | ≤ 20 | outgate bench, extracted bank, RTL |
| `startup_margin` |  | 3.665 (−40 and 125 °C) | 2.193 (−40 and 125 °C) | 4.332 (−40 and 125 °C) | · | ≥ 2 | startup deck, extracted bank |
| `startup_time` | ns | 2.237 (−40 and 125 °C) | 4.234 (−40 and 125 °C) | 2.188 (−40 and 125 °C) | · | ≤ 200 | startup deck, extracted bank |
| `device_voltage` | V | 1.77 (−40 and 125 °C) | 1.694 (−40 and 125 °C) | 1.861 (−40 and 125 °C) | · | ≤ 1.95 | stress deck, extracted bank |
| `junction_forward` | V | 0.04429 (−40 and 125 °C) | 0.03504 (−40 and 125 °C) | 0.05364 (−40 and 125 °C) | · | ≤ 0.3 | stress deck, extracted bank |
| `varactor_voltage` | V | 1.729 (−40 and 125 °C) | 1.635 (−40 and 125 °C) | 1.823 (−40 and 125 °C) | · | ≤ 2 | stress deck, extracted bank |
| `output_duty` | % | 46.61 (−40 and 125 °C) | 47.2 (−40 and 125 °C) | 47.39 (−40 and 125 °C) | · | ≥ 45 and ≤ 55 | outbuf deck, extracted bank |
| `cal_error` | mV | 1.778 (−40 and 125 °C) | 2.451 (−40 and 125 °C) | 1.29 (−40 and 125 °C) | · | ≤ 5 | pfdcp deck, extracted bank |
| `duty_read_error` | % | not measured | not measured | not measured | not measured | ≤ 1 | duty bench (not built) |
| `duty_read_error_mismatch` | % | not measured | · | · | · | ≤ 1 | duty bench (not built) |
| `temperature_drift` | MHz | 5.915 | 11.18 | 8.488 | 14.65 | ≤ 30 | vco bench, extracted bank |
| `kvco_centre` | MHz/V | 171 | 175.4 | 169.5 | 175.3 | ≥ 144.3 and ≤ 183.7 | vco bench, extracted bank |
| `bandswitch_amplitude` | % | 94.7 | 91.48 | 96.86 | 91.49 | ≥ 80 | bandswitch bench, extracted bank |
| `bandswitch_settle` | ns | 8.042 | 13.23 | 5.309 | 9.44 | ≤ 960 | bandswitch bench, extracted bank |
| `bandswitch_peak` | V | 1.773 | 1.684 | 1.87 | 1.68 | ≤ 1.95 | bandswitch bench, extracted bank |
| `bandswitch_forward` | V | 0.04212 | 0.01758 | 0.05308 | 0.03272 | ≤ 0.3 | bandswitch bench, extracted bank |
| `bank_sequence_peak` | V | 1.763 | 1.695 | 1.837 | 1.679 | ≤ 1.95 | bankseq bench |
| `bank_sequence_forward` | V | -0.004685 | 0.03861 | -0.02072 | 0.0631 | ≤ 0.3 | bankseq bench |
| `bank_q` |  | 42.06 | 25.42 | 83.5 | not measured | ≥ 25 | bank_ac bench, extraction |

## Whole operating range

The block rows below run at both temperature ends of tt, ss and ff, at each corner's supply
and passives. The `startup` deck starts the oscillator from rest with a 1 mV differential
kick at the reset codes and in band 15, the band with the least margin. The `stress` deck
holds band 0 and band 15 at both window ends in steady oscillation and reports the largest
terminal-pair voltage of a 1.8 V FET, the largest junction forward bias and the largest
varactor gate-to-well voltage. The `outbuf` deck runs the output path from the tank to
`clk_out` into 50 fF, and the `pfdcp` deck checks the `cal` levels at the end of the
controller's wait.

| Row | Unit | tt −40 °C | tt +125 °C | ss −40 °C | ss +125 °C | ff −40 °C | ff +125 °C | Limit |
|---|---|---|---|---|---|---|---|---|
| `startup_margin` |  | 4.756 | 3.665 | 2.193 | 2.976 | 6.429 | 4.332 | ≥ 2 |
| `startup_time` | ns | 1.702 | 2.237 | 4.234 | 2.829 | 1.672 | 2.188 | ≤ 200 |
| `device_voltage` | V | 1.769 | 1.77 | 1.684 | 1.694 | 1.861 | 1.86 | ≤ 1.95 |
| `junction_forward` | V | 0.04429 | 0.0381 | 0.03504 | 0.02215 | 0.05364 | 0.05334 | ≤ 0.3 |
| `varactor_voltage` | V | 1.729 | 1.674 | 1.635 | 1.596 | 1.823 | 1.761 | ≤ 2 |
| `output_duty` | % | 46.61 | 50.75 | 47.2 | 50.47 | 47.39 | 49.24 | ≥ 45 and ≤ 55 |
| `cal_error` | mV | 1.524 | 1.778 | 2.4 | 2.451 | 1.029 | 1.29 | ≤ 5 |

Run: `startup`, `stress`, `outbuf` and `pfdcp` decks in the CI run of 07d79e7, extracted bank, the other blocks schematic.

## Top-level ports

| Port | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.8 V | one supply |
| `ref` | in | CMOS | 125 MHz reference |
| `rst_n` | in | CMOS | asynchronous reset, released synchronously in `clk_div` |
| `clk_out` | out | CMOS | 4.000 GHz into 50 fF, parked low while `out_en` is low |
| `clk_div` | out | CMOS | 62.5 MHz logic clock, the register port's clock |
| `reg_sel`, `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]` | in | CMOS | register port |
| `reg_rdata[7:0]` | out | CMOS | register read data, one cycle after the address |
| `locked`, `ref_lost`, `freq_err`, `cal_fail` | out | CMOS | status flags |

Between the controller and the analog blocks run `band_g[3:0]` and `band_ds[3:0]` (bank gate
and drain/source words), `cal[1:0]` (00 loop, 01 `vmid`, 10 `vlo`, 11 `vhi` with the pump
off), `cp_en`, `hold_arm`, `icp_trim[1:0]` (0.8, 1.0, 1.25, 1.5625 × nominal), `out_en` and
`wide_clr`, and back `clk_div`, `fb`, `wide_seen` and `ref`.

## Registers

A write takes effect on the rising edge of `clk_div` when `reg_sel` and `reg_we` are both
high. Unused bits and addresses read as 0. `doc/controller.md` describes the controller's
operation, its clock-domain crossings and its timing.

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
| | | 7:4 | 1000 | band in use (read only) |
| 0x4 | COUNT | 7:0 | 0 | low byte of the last window count (read only) |

## Oscillator

The core is an NMOS and PMOS cross-coupled pair with a 1:26.5 PMOS tail mirror (2.4 mA at rest
at tt). The NMOS pair is low-threshold and the tail mirror is twice the first cut's width,
because at ss, −40 °C, 1.71 V the standard pair left the tail almost no headroom and the
start-up margin was 1.26 in band 15. The core sits
on a 2 nH pi-model coil of Q 10. The tail's reference comes through a sink in the `bias` cell
whose mirror gate is low-pass filtered at about 28 kHz, because tail current noise reaches the
phase through the amplitude (about −0.44 GHz per volt). The varactor has six sections of
`cap_var_hvt` a side, AC-coupled through MIM capacitors. Their gate taps are fixed fractions
of vdd from a resistor ladder, the highest at 0.92 vdd, so the slope does not change with
temperature. A seventh, smaller section does not see `vctrl`: its gates stand on two stacked
diodes that fall 2.9 mV/K, which takes back the capacitance that the core's PMOS pair gains
as the part warms, so the held band drifts less.
The bank has four binary cells and a fixed MIM. Each cell is an NMOS switch between two
MIMs, and each switch terminal has a 60 kΩ resistor to `voff` (0.38 vdd), switched in by
either word low, and a stack of two small NMOS to `von` (0.045 vdd), switched in by both
words high. Its LSB is about a quarter smaller than the first cut's, so the landing error
stays within 36 MHz. An off cell's terminals sit at `voff` rather than at vdd, because a
terminal at vdd rode the tank's swing through its MIM to 2.48 V at ff. The resistor is
linear, so an off terminal's mean stays at `voff` on the swing. The bank is the one drawn
block (see below).

The `vco` bench measures the oscillator on transistors, loaded by the divider and the output
buffer, with `vctrl` through the loop filter. The control window is 0.4 V to vdd − 0.4 V.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| band 15 at 0.4 V, `f_low_ghz` (GHz) | 3.5826 | 3.5481 | 3.5777 | 3.5591 | ≤ 3.90 |
| band 0 at vdd − 0.4 V, `f_high_ghz` (GHz) | 4.1980 | 4.2236 | 4.1282 | 4.2412 | ≥ 4.10 |
| smallest overlap of adjacent bands, `overlap_mhz` | 108.3 | 90.0 | 119.9 | 88.9 | ≥ 1 |
| band nearest 4 GHz at `vmid` | 3 | 4 | 1 | 4 |  |
| landing error, `landing_mhz` | 27.6 | 29.4 | 22.8 | 29.7 | ≤ 36 |
| reach about `vmid`, `reach_mhz` | 83.6 | 73.0 | 87.9 | 72.9 | ≥ 66 |
| Kvco spread over the window, `kvco_spread_pct` | 3.5 | 6.2 | 6.6 | 5.2 | ≤ 12 |
| Kvco at the lock point, worst of the three below, `kvco_mhz_v` | 171.0 | 175.4 | 169.5 | 175.3 | 144.3 to 183.7 (project row) |
| Kvco at the lock point at the corner's temperature (MHz/V) | 168.8 | 175.4 | 168.1 | 170.8 |  |
| Kvco at the lock point of the held band at −40 °C (MHz/V) | 168.9 | 172.9 | 167.8 | 172.4 |  |
| Kvco at the lock point of the held band at 125 °C (MHz/V) | 171.0 | 175.2 | 169.5 | 175.3 |  |
| drift of that band, −40 to 125 °C, `drift_mhz` | 5.9 | 11.2 | 8.5 | 14.6 | ≤ 30 (project row) |
| upward reach at 125 °C (MHz) | 85.0 | 72.9 | 95.3 | 72.9 | ≥ landing + drift |
| downward reach at −40 °C (MHz) | 80.8 | 72.5 | 86.3 | 73.8 | ≥ landing + drift |
| smallest amplitude over the bands (V) | 1.170 | 0.948 | 1.325 | 1.081 | 1.0 to 1.6 (plan) |
| largest amplitude (V) | 1.352 | 1.242 | 1.507 | 1.313 |  |
| bench time (s) | 326 | 339 | 378 | 375 |  |
| CPU time (s) | 295 | 310 | 343 | 341 |  |

Run: `vco` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

The reach at both temperature ends covers the landing error plus the drift at every corner.
Kvco at the lock point is measured at the corner's temperature and, in the held band, at −40
and 125 °C, and `kvco_mhz_v` is the one farthest from the filter's centre of 164 MHz/V.

![Tuning curves](img/tuning_curves.png)

The drawn bank adds about 53 fF at band 0 and moves every band down, band 0 by about 160 MHz
at ff, so the band nearest 4 GHz is now band 5 or 3 rather than 7 or 6. The plots of this
datasheet are drawn by `doc/plots.py` from the CI run of 07d79e7, and the layout plot by
`doc/layout_plot.py`.

### Band switching

The `bandswitch` bench switches 0111 to 1000 and back at `vmid` (every bit changes, the MSB
turns on and then off) with the controller's sequence: the drain/source word first and the
gate word 80 ns later. It prints the smallest amplitude in percent of the steady amplitude
and the time from the gate word's change until the frequency holds within 2 MHz.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| smallest amplitude, sequenced, `amp_ratio_pct` (%) | 94.7 | 91.5 | 96.9 | 91.5 | ≥ 80 (project row) |
| settling after the gate word, sequenced, `settle_ns` | 8.0 | 13.2 | 5.3 | 9.4 | ≤ 960 (project row) |
| largest device voltage, `peak_v` (V) | 1.773 | 1.684 | 1.870 | 1.680 | ≤ 1.95 (project row) |
| largest junction forward bias, `forward_v` (V) | 0.042 | 0.018 | 0.053 | 0.033 | ≤ 0.3 (project row) |
| smallest amplitude, MSB turning on (%) | 94.7 | 91.5 | 96.9 | 91.5 |  |
| smallest amplitude, MSB turning off (%) | 95.6 | 91.6 | 97.0 | 92.3 |  |
| settling, MSB turning on (ns) | 8.0 | 13.2 | 5.3 | 9.4 |  |
| settling, MSB turning off (ns) | 4.5 | 5.7 | 3.8 | 5.1 |  |
| bench time (s) | 390 | 364 | 388 | 648 |  |
| CPU time (s) | 643 | 610 | 667 | 581 |  |

Run: `bandswitch` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

The controller waits 60 logic cycles (960 ns) after the gate word changes before it counts. With gate and
drain/source driven together the smallest amplitude is 75.6, 66.7 and 81.4 % at tt, ss and
ff (settling 119.5, 158.4 and 87.7 ns), which is what the sequence buys. Those figures come
from the CI run of 6e54e5d, when the bench ran that switch every time. `make
bandswitch-together` runs it again and appends to `doc/records/bandswitch.txt`.

The bench also prints the largest device voltage (`peak_v`) and junction forward bias
(`forward_v`) across the sequence, against 1.95 and 0.3 V. A cell turning off has its
terminals lifted to `voff` during the lead while its switch still holds them together, so it
opens with every junction reverse biased and without a frequency tail. The `bankseq` deck
runs the bank alone on the largest swing of the four corners (0.74 V a side) with every cell
turning on and off, and prints the same two figures for all four cells.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| largest device voltage, every cell on and off, `peak_v` (V) | 1.763 | 1.695 | 1.837 | 1.679 | ≤ 1.95 (project row) |
| largest junction forward bias, `forward_v` (V) | -0.005 | 0.039 | -0.021 | 0.063 | ≤ 0.3 (project row) |
| bench time (s) | 98 | 120 | 122 | 97 |  |
| CPU time (s) | 76 | 83 | 86 | 86 |  |

Run: `bankseq` deck in the CI run of 07d79e7, extracted bank.

## Band bank layout

The bank is drawn by `layout/bank.tcl` in Magic from the kit's device generators and joined
with straight metal. Bit 0 sits at the bottom. Each cell has its `tp` MIM on the left and its
`tn` MIM on the right, with the switch and its tie ring on the centre line between them.
Under each cell a row holds the terminal bias (the 60 kΩ resistors, their word switches and
the pull-down stacks), and each terminal reaches it through one via onto a narrow metal4
line, so nothing is added in series in the tank path. The charge-return MIMs from `gbK` sit
beside those lines. The tank nets run as 3.6 µm metal5 buses over the MIM columns, and the
switch and control nets stay on metal1 to metal4 in the middle. The fixed MIM sits at the
top on the centre line, and the bias divider, ten strips to each resistor, below the
cells. The output inverters of bits 3 and 2 are drawn as single-finger copies, which LVS
merges.

`signoff run signoff/bank.toml` (kind analog) checks the drawing and simulates the `bank_ac`
bench on its extraction. The bench drives each of the 16 codes at 4 GHz with the gate and
drain/source words set as in lock and the tank nets at 0.62 V.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| smallest Q over the 16 codes, `q_min` | 42.1 | 25.4 | 83.5 | ≥ 25 (`bank_q`) |
| band 0, all cells off (fF, differential) | 245.3 | 273.1 | 219.5 |  |
| band 15, all cells on (fF) | 468.4 | 527.8 | 412.7 |  |
| step of bit 0, `cstep_b0_ff` (fF) | 13.8 | 16.2 | 11.6 |  |
| step of bit 1 (fF) | 28.9 | 33.3 | 24.8 |  |
| step of bit 2 (fF) | 59.9 | 68.4 | 51.8 |  |
| step of bit 3 (fF) | 120.5 | 136.8 | 105.0 |  |

Run: `bank_ac` bench in the CI run of 07d79e7 (`signoff run signoff/bank.toml`), extraction of the drawn bank.

![Bank layout](img/bank_layout.png)

The plot is drawn by `doc/layout_plot.py` from the GDS that `make layout` writes.

## Phase detector, pump and filter

The `pump` bench puts the PFD, pump, bias, filter and varactor on transistors, with the
reference and `fb` through kit inverters, and measures the charge per reference cycle against
the offset at 0.4 V, `vmid` and vdd − 0.4 V. The static phase error is the offset of zero net
charge.
The spur comes from the 125 MHz ripple on `vctrl` in a lock-like run and the Kvco the same
bench measures on the oscillator. The mismatch row runs the bench with ten fixed seeds at each
of the four corners, cold included, and the summary at the top gives its worst sample at each
corner.

Two things set the zero-charge offset. The first is the difference between the `up` and `dn`
pulse widths. Each flip-flop's rising output edge and its output buffers are wider than
minimum (for example the set stack `xus2pa`, `xus2pb` at 5.2 µm), because at minimum width
their threshold spread set most of the PFD's part of the mismatch spread. The second is charge that
follows `vctrl`. The dump switches turn off on wide series pairs in their gate drivers, so the
out and dump switches of a source share its current only briefly. While they share it, the
split follows `vctrl`, because the switches are in triode at one end of the window and in
saturation at the other. The sources run 235 µA at `icp_trim` 01 at tt (12 times their references),
because the faster PFD no longer widens the leading pulse by more than the offset, and the pump
then gives the same gain as the one the filter was centred on.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| static phase error, worst of three voltages, `phase_error_ps` | 13.6 | 12.4 | 16.5 | 8.4 | ≤ 80 |
| zero-charge offset at 0.4 V (ps) | -9.4 | -10.8 | -10.2 | -8.3 |  |
| at `vmid` (ps) | -13.6 | -12.4 | -16.5 | -8.4 |  |
| at vdd − 0.4 V (ps) | -10.0 | -5.3 | -14.4 | 0.1 |  |
| reference spur, `spur_dbc` | -74.7 | -75.0 | -73.2 | -84.5 | ≤ −42 |
| small-signal gain at `vmid`, `gain_fc_ps` (fC/ps) | 0.243 | 0.189 | 0.313 | 0.195 |  |
| Kvco measured by this bench (MHz/V) | 175.2 | 174.9 | 167.5 | 173.8 |  |
| bench time (s) | 118 | 126 | 140 | 130 |  |
| CPU time (s) | 117 | 125 | 140 | 130 |  |

Run: `pump` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

The mismatch samples at each corner and level:

| Corner | Samples | 0.4 V: mean, sigma, worst | `vmid`: mean, sigma, worst | vdd − 0.4 V: mean, sigma, worst |
|---|---|---|---|---|
| tt | 10 | -6.4, 11.3, 24.6 | -11.3, 9.9, 26.1 | -7.0, 13.9, 34.0 |
| ss | 10 | -6.6, 14.4, 28.7 | -9.7, 12.8, 29.9 | -1.3, 17.6, 35.1 |
| ff | 10 | -7.7, 8.5, 21.8 | -14.6, 7.6, 26.0 | -12.0, 10.6, 32.5 |
| cold | 10 | -3.9, 16.5, 29.8 | -5.1, 14.8, 28.3 | 4.3, 18.5, 29.6 |

Run: `pump` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic. Figures in ps, sigma over the samples.

The dn source `xmd` and its reference diode `xn1` are long (l = 2 µm), because the flicker
noise of `xn1` was the largest single source of jitter (80 % of the pump's part at ss). With
l = 0.5 µm the jitter estimate was 1.163, 1.276 and 1.050 ps at tt, ss and ff, above the
1.2 ps stretch target at ss (CI run of 6e54e5d).

The filter is Rz = 10.43 kΩ with Cz = 33.1 pF, Cp = 0.2 pF, R3 = 4.5 kΩ and C3 = 0.2 pF, set
from the pump's measured gain and 164 MHz/V. The varactor adds about 0.9 pF on `vctrl`. Rz and
the bias block's reference resistor are the same `res_high_po`, so Icp·Rz does not follow the
sheet resistance. `icp_trim` stays at its nominal code, because the varactor holds Kvco at the
lock point within 12 % of 164 MHz/V at every corner.

## Loop model

The model bench measures the blocks at each corner (filter elements, pump gain and charge
curve, band curve, Kvco where `vctrl` lands, the oscillator's impulse sensitivity from 20
charge kicks, `.noise` at 16 bias points over one cycle, the tail's sensitivity and noise, the
pump's output noise and the PFD's reset width) and then runs the linear loop, the noise
budget and the RTL's own search in Icarus against the event-driven loop.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| lock from preset codes, search included, `lock_time_us` | 24.21 | 23.21 | 23.59 | 23.06 | ≤ 30 |
| bandwidth, `bandwidth_mhz` | 2.019 | 1.937 | 2.169 | 1.863 | 1.5 to 2.5 |
| phase margin, `phase_margin_deg` | 61.7 | 63.8 | 59.8 | 63.8 | ≥ 55 |
| integrated jitter 10 kHz to 40 MHz, `jitter_ps` (estimate) | 0.960 | 1.048 | 0.910 | 0.962 | ≤ 1.5 (stretch 1.2) |
| share: tail current through the amplitude (%) | 51.9 | 30.7 | 66.9 | 35.9 |  |
| share: pump (%) | 44.6 | 66.3 | 29.1 | 61.5 |  |
| share: oscillator devices (%) | 2.5 | 1.6 | 3.3 | 1.6 |  |
| share: filter resistors (%) | 0.96 | 1.39 | 0.64 | 0.95 |  |
| lock `vctrl` (V) | 0.820 | 0.948 | 1.017 | 0.847 |  |
| Kvco where `vctrl` lands (MHz/V) | 171.6 | 174.8 | 169.2 | 177.4 |  |
| pump gain (µA) | 239.8 | 189.5 | 308.9 | 194.2 |  |
| varactor load on `vctrl` (pF) | 0.927 | 0.731 | 1.009 | 0.769 |  |
| bench time (s) | 474 | 482 | 486 | 468 |  |
| CPU time (s) | 502 | 497 | 548 | 505 |  |

Run: `model` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

The reference is left out of the jitter row. For a 125 MHz crystal with a −150 dBc/Hz floor and
a 1/f² part at −120 dBc/Hz at 1 kHz it adds 0.118/0.114/0.125/0.112 ps at tt/ss/ff through the loop.

![Phase noise by source](img/phase_noise.png)

The lock run of the model bench starts the RTL from reset with the oscillator at its preset
(band 1000, `vctrl` at `vmid`) against the event-driven loop at tt, and the plot below draws
its frequency each reference cycle with the bank words, the `cal` moves and the instant that
`locked` rises.

![Lock from a cold start](img/lock_transient_cold.png)

## Whole loop

The loop bench finds the band nearest 4 GHz with short oscillator runs and fits the
behavioural oscillator and divider from them. The settling run puts the PFD, pump, filter,
bias and the varactor's load on transistors around that fitted oscillator, and applies a 1 ns
phase step. The ten-cycle run is the whole `pll` on transistors, started in lock with the
reference 50 ps ahead, and its correction is taken against the same circuit with the pump
never enabled. The event-driven model, with the pump's measured charge per cycle, is run from
the same steps and compared. Each run takes a charge table in its own conditions: the settling
run's with `fb` through kit inverters, the ten-cycle run's with `fb` from a `tspc_div2` stage and
the pump enabled half a cycle before the step, because the PFD sees the divider's slower edge late.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| settling after a 1 ns step, `settle_us` | 1.047 | 1.311 | 0.775 | 1.199 | ≤ 5 |
| largest deviation from 32 cycles, `count_error` | 0 | 0 | 0 | 0 | 0 |
| share of a 50 ps offset removed, `correction_pct` | 92.6 | 85.5 | 98.4 | 80.3 | ≥ 5 |
| supply power in lock, `power_mw` | 14.76 | 11.65 | 18.60 | 11.64 | ≤ 36 at tt |
| model against both runs, `model_error_pct` | 12.21 | 14.48 | 11.46 | 12.57 | ≤ 20 |
| band used | 3 | 4 | 1 | 4 |  |
| lock `vctrl` (V) | 0.853 | 0.965 | 0.909 | 0.884 |  |
| bench time (s) | 912 | 940 | 1433 | 1510 |  |
| CPU time (s) | 1192 | 1173 | 1311 | 1221 |  |

Run: `loop` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

![Settling run](img/lock_transient.png)

![Ten-cycle run](img/ten_cycles.png)

## Output gate and monitor

The `outgate` bench puts the oscillator with the extracted bank, the divider chain, the PFD,
pump, filter, bias, the output buffer and the gate with its 50 fF load on transistors, and
co-simulates the controller RTL through `d_cosim` (Icarus). A bench wrapper
(`benches/outgate_ctrl.sv`) takes the controller through reset and the BAND and CTRL writes
(start in lock) on a fast bench clock in the first 160 ps, then hands it to the analog
`clk_div` and `ref`. Each run starts in lock in the band nearest 4 GHz at the `vctrl` of a
40 ns pre-run, and each starts at its event:

| Run | Event | Circuit time |
|---|---|---|
| `stop_rise` | the reference stops on a rising edge of `clk_div` after four cycles in lock, with `hold_arm` set; the run ends at the flag | about 112 ns |
| `stop_fall` | the reference stops on a falling edge of `clk_div` after five cycles in lock, with `hold_arm` set, and before the stop the wrapper clears and sets the controller's `out_en` eight times, 4 ns apart, each a 31 ps step later within the output period; the run ends 2 ns after `out_en` falls | about 122 ns |
| `switch` | the MSB band switch with the controller's own sequence and the gate held open: the run starts in the controller's wait after the drain/source step, one logic cycle before the falling gates, and ends 6 ns after the rising gates one cycle later | 61 ns |

Both stops raise the flag at the same instant and park the output on the same clock edge,
because the monitor's reference-domain toggle makes its last transition at the same reference
edge in both, so the park is judged in `stop_fall` alone. The bridges have 1 ps (ADC) and
100 ps (DAC) edges, and every bridge output drives a kit `buf_2`. The three runs of a corner
run side by side.

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| reference cycles from the first missing edge to `ref_lost`, `flag_cycles` | 6.10 | 6.11 | 6.09 | 6.12 | ≤ 8 (`missing_reference`) |
| fall of `vctrl` from the last reference edge to the flag, `droop_mv` | 15.0 | 16.4 | 10.2 | 15.3 | ≤ 20 (`holdover_droop`) |
| lowest `vctrl` between them, below its level in lock (mV) | 35.8 | 41.2 | 33.4 | 41.7 |  |
| narrowest `clk_out` high or low time, `min_pulse_pct` (% of 250 ps) | 47.32 | 44.81 | 47.05 | 44.13 | ≥ 40 (`output_pulse`) |
| band used | 3 | 4 | 1 | 4 |  |
| lock `vctrl` (V) | 0.839 | 0.963 | 0.896 | 0.877 |  |
| bench time (s) | 1219 | 1760 | 2288 | 1654 |  |
| CPU time (s) | 1707 | 1489 | 2516 | 1881 |  |

Run: `outgate` bench in the CI run of 07d79e7, extracted bank, the other blocks schematic.

With the reference stopped, the first `fb` edge sets `dn` and nothing resets it. With
`hold_arm` set, the pump's missing-reference stop turns the pump off once `dn` has been high
without `up` for about 0.25 ns (0.19 ns at ff, 0.33 ns at ss), well before `wide`. About
0.1 pC then leaves the filter, and `vctrl` has fallen 10 to 16 mV by the flag. The output
path (`out_buf` with two CML stages ahead of one slicer, and `out_gate` with a single output
stage after its AND) holds `clk_out` near 50 % at every corner, and the narrowest pulse over
the two reference stops and the 16 `out_en` edges stays above 45 %. In the band switch with
the gate held open, the bank's gates break before they make, so the tank's period steps by
about 4 % within a nanosecond at the falling gates and again at the rising ones 16 ns later,
and its amplitude and common mode wobble with each step. The slicer chain turns each step into
one shortened high or low time; with the second CML stage at 600 µA and the slicer's feedback
resistor at 20 kΩ that costs 7 to 12 ps at ss and cold (27 ps before), and the narrowest pulse
is the `output_pulse` figure in the table above (`doc/failures/outgate-switch-pulse-cold.md`).
The controller itself parks the output for every band change, so the open gate is the bench's
stress case.

## Place and route

The controller goes through the kit's stock OpenROAD flow for sky130hd by `flow/run.sh` with
the configuration and SDC in `flow/`. Yosys reads the RTL with its built-in `read_slang`. The
flow repairs and times at two Liberty corners, `ss_100C_1v60` and `ff_n40C_1v95`, the kit's
nearest views to the specification's ends, with a 5 % derate (early 0.95, late 1.05), and
`clk_div` at 16 ns. The `flow` bench reads its figures from the flow's own reports after
detailed routing.

| Figure | Value | Limit |
|---|---|---|
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.695 | ≥ 0 (`logic_setup_slack`) |
| worst hold slack, slow and fast corners, 5 % derate (ns) | 0.091 | ≥ 0 (`logic_hold_slack`) |
| routing and DRC violations after detailed routing | 0 | 0 (`logic_route`) |
| derate applied in the flow's timing (%) | 5 | ≥ 5 (`logic_derate`) |
| bench time (s) | 369 |  |
| CPU time (s) | 395 |  |

Run: `flow` bench in the CI run of 07d79e7, routed netlist with its extracted parasitics.

`doc/controller.md` gives the port budgets, the worst paths and the floorplan.

### Clock-domain crossings

The logic runs on `clk_div`, and a few registers run on the falling edge of `ref` (the window
gate, its counter handshake and the reference divider). Every signal that crosses between the
two passes through a two-flop synchroniser, and the SDC bounds each path into a first stage at
2 ns with no hold check, instead of cutting the clocks apart, so a crossing left out of the
SDC still shows as a timing path.

| Signal | From | To | Synchroniser | Reason |
|---|---|---|---|---|
| `request` toggle | `clk_div` rise | `ref` fall | `search.sync_request` | starts a window |
| `long_select` | `clk_div` rise | `ref` fall | none (8 ns bound) | steady for two reference cycles when the toggle arrives |
| window `gate` | `ref` fall | `clk_div` rise and fall | `search.sync_gate_rise`, `search.sync_gate_fall` | each edge counts while its own copy is high |
| `acknowledge` toggle | `ref` fall | `clk_div` rise | `search.sync_acknowledge` | marks the window's end |
| `ref` ÷ 4 toggle | `ref` fall | `clk_div` rise and fall | `monitor.sync_rise`, `monitor.sync_fall` | sampled every half logic cycle |
| `wide_seen` | PFD latch | `clk_div` rise | `detector.sync_wide` | can rise near either edge of `clk_div` |
| `rst_n` | pad | `clk_div` rise, `ref` fall | `reset_logic`, `reset_ref` | asynchronous assert, synchronous release |

## Controller and logic bench

The logic bench runs the RTL in Icarus through cocotb, its loops closed around the
event-driven model with the band curves of tt, ss and ff typed into `tests/cases/` (band
design deck, schematic). Its 39 cases cover a normal start-up at each corner, band
frequencies on a count boundary at each decision both ways, a tank that cannot reach 4 GHz, a
loop railed 1.5 % off, a drift of 0.6 % in lock, cycle slips, the `wide_seen` latch, a
reference pause during the search, the lock timeout, the reference stopped in lock at both
phases against `clk_div` and its return, start in lock and register writes at any time. Every
case also checks the bank sequence.

| Figure | Value | Limit |
|---|---|---|
| cases run | 39 |  |
| failed checks (`failures`) | 0 | 0 (`logic_bench`) |
| outputs unknown after reset (`reset_unknowns`) | 0 | 0 (`logic_reset`) |
| lock time of the start-up case on the tt band curves (µs) | 23.03 |  |
| on the ss band curves (µs) | 23.14 |  |
| on the ff band curves (µs) | 24.12 |  |
| bench time (s) | 52 |  |
| CPU time (s) | 45 |  |

Run: `logic` bench in the CI run of 07d79e7 (RTL in Icarus, no corners).

## Divider chain (design deck, tt)

These figures come from the `divider` design deck of the first cut at tt, which sign-off does
not run. `div2_cml` is now symmetric and the deck breaks its symmetry with an initial
condition. The deck was not run again.

| Figure | Value | Run |
|---|---|---|
| tank cycles per `fb` cycle, per `clk_div` cycle | 32, 64 | divider deck, tt |
| duty cycle after `cml2cmos` at 2 GHz | 49.5 % | divider deck, tt (first cut) |
| highest toggle frequency of one `tspc_div2` | 6.25 GHz | divider deck, tt (first cut) |

## Output path

The output buffer takes the tank through two CML stages and AC-couples them into a
self-biased slicer and a gain stage of low-threshold devices, because at ss, −40 °C, 1.71 V
standard devices left about 0.3 V of overdrive at the trip point and gave no clock. The second
CML stage runs at 600 µA (0.84 V a side) so that the slicer swings well past its trip point,
and the slicer's 20 kΩ feedback resistor re-centres it within about half a nanosecond, so a
band switch's step in the tank's period, amplitude and common mode shortens one output pulse
by 7 to 12 ps rather than 27 (scratch runs of `out_buf` and `out_gate` on the tank recorded in
the `outgate` switch runs of the clean-clone CI run of ca9ce36). The
`outbuf` deck runs `out_buf` and `out_gate` on the oscillator at `vmid` and sweeps the
arrival of `out_en` over one period. Its `duty_pct` is the `output_duty` row, whose figures
at both temperature ends are in the table under Whole operating range. A run that finds no
`clk_out` edges prints them and a duty of 0, so it fails the row rather than being voided.

## Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings that the ranges allow.
`make crossings` runs them, and `doc/records/crossings.md` holds every figure with its run
(generated by `arbona/crossings.py` at commit d17c058, schematics with the extracted bank: the
cells of this datasheet). Each cell gives the key figure;
every other judged figure of the bench at that crossing met its row or its block limit, and the
rest are recorded without a limit.

| Bench | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V | tt, 27 °C, res and cap high | tt, 27 °C, res and cap low | tt, −40 °C, 1.71 V | ff, 125 °C, 1.89 V |
|---|---|---|---|---|---|---|
| `vco`, Kvco at the lock point (MHz/V) | 175.3 | 188.4, misses 183.7 | 177.6 | 166.5 | 184.2, misses 183.7 | 169.6 |
| `divider` | met | met | met | met | met | met |
| `pfdcp`, `cal` error (mV) | 2.40 | 1.34 | 1.80 | 1.35 | 1.66 | 1.29 |
| `outbuf`, `clk_out` duty (%) | 47.20 | 49.14 | 48.72 | 48.36 | 46.27 | 49.24 |
| `bank_ac`, smallest Q | 39.1 | 36.3 | 37.2 | 47.9 | 49.9 | 39.3 |

Kvco misses `kvco_centre`'s 183.7 MHz/V at 1.71 V at ff, 125 °C and at tt, −40 °C, while the
four corners give 169.5 to 175.4 MHz/V (`kvco_centre` in the table above): the gain rises about
10 % from 1.89 to 1.71 V, so the supply tracking of the varactor's tap reference is to be looked
at. It stays on the pending list as a find (`find-kvco-low-supply`), to be taken up with
`kvco_centre`.
