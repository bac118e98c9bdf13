# Arbona

Arbona is a 4.000 GHz integer-N charge-pump PLL with a clock monitor, built on SKY130 at
1.8 V ±5 % from −40 to 125 °C. It clocks the PHY of a wide stacked-memory interface from a
125 MHz reference (N = 32) and drives a 50 fF clock-tree load.

An LC oscillator on an off-block 2 nH coil is tuned coarsely by a 4-bit bank of MIM
capacitors and finely by a sectioned MOS varactor. Each bank cell drives its switch gate and
its drain/source bias separately, through weak bias devices, so a band change never chokes
the tank. A CML ÷2 and a TSPC chain divide the tank down to `fb` (125 MHz) and the 62.5 MHz
logic clock `clk_div`. A tristate PFD with a pulse-width discriminator, a current-steering
pump and a passive third-order filter close the loop. A CML-to-CMOS buffer and a retiming
gate give a glitch-free `clk_out` that the controller parks low on command.

The controller in `rtl/` runs on `clk_div`. It searches the band on 256-cycle windows, closes
the loop, declares lock from phase, opens the output gate and watches the loop and the
reference. The loop model in `model/` predicts lock time, bandwidth, margin and jitter from
block benches at each corner, and runs the RTL's own search through cocotb.

The band bank is the one drawn block. `layout/bank.tcl` draws it in Magic from the kit's
device generators, `signoff/bank.toml` signs it off (DRC, LVS and its Q at 4 GHz on the
extraction), and every bench that holds it simulates its extraction, capacitance only. The
other blocks are schematics with estimated wire loads. The controller is placed and routed
by the kit's stock OpenROAD flow for sky130hd (`flow/run.sh`), timed at its slow and fast
Liberty corners with a 5 % derate. `signoff/pending` lists what is measured and not met.

## Block diagram

```
 ref 125 MHz --+-------------------> pfd --up/dn--> cp --> loop_filter --vctrl--+
               |                      ^  wide        ^ cal: vmid, vlo, vhi      |
               |                      | fb 125 MHz   |                          v
               |  tspc_div2 x4 <------+-- cml2cmos <-- div2_cml <---------- vco (coil, vco_core,
               |       | /64: clk_div 62.5 MHz                                   varactor, bank)
               +--> arbona_ctrl (rtl/) --band_g/band_ds, cal, cp_en, hold_arm, icp_trim--> |
                       | out_en                                                          v
                       +------------------------------> out_gate <-- out_buf <-- tank
                                                            |
                                                      clk_out 4 GHz, 50 fF
```

Every block is one hand-written SPICE subcircuit in `cells/`, sized in comments beside its
devices. `cells/vco.spice` and `cells/pll.spice` are the parent netlists that benches include.

## Results

The figures below are the worst over the four corners tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
resistors and capacitors high), ff (1.89 V, −40 °C, low) and cold (ss transistors, 1.71 V,
−40 °C, high). The short block rows (start-up, device ratings, `clk_out` duty, `cal` error)
run at −40 and 125 °C at tt, ss and ff instead, and ss at −40 °C is the cold corner. Every
oscillator, pump, model, loop, band-switch and output figure is simulated on the extracted
bank, with the other blocks as schematics. Model figures are estimates from simulated blocks.
All figures come from one clean-clone CI run of commit 7faa633, read from each bench's log.
Its spec check failed with 37 of 43 items met: the six misses (device voltage at ff, model agreement at cold and ss, the two band-switch rating rows and the two duty-monitor rows, which have no bench yet) stand on `signoff/pending`, where model agreement went after this run found it. The session ended while the run was in its fault phase, so it has no verdict and the three planted faults were not seen caught in it. `signoff run signoff/bank.toml` in the same run ended SIGNOFF PASS.
`doc/datasheet.md` gives the earlier three-corner run in full, and `signoff/pending` lists
every row not met with its figure. Only SIGNOFF PASS is signed off.

| Row | Worst figure | Limit | Met | Run |
|---|---|---|---|---|
| Coverage, band 15 at 0.4 V (`coverage_low`) | 3.562 GHz (tt) | ≤ 3.9 GHz | yes | vco bench |
| Coverage, band 0 at vdd − 0.4 V (`coverage_high`) | 4.161 GHz (ff) | ≥ 4.1 GHz | yes | vco bench |
| Overlap of adjacent bands (`band_overlap`) | 83.1 MHz (cold) | ≥ 1 MHz | yes | vco bench |
| Lock from preset codes, search included (`lock_time`) | 24.3 µs (cold) | ≤ 30 µs | yes | model bench (the RTL against the event-driven loop) |
| Loop bandwidth (open-loop unity-gain crossover) (`loop_bandwidth`) | 1.85 to 2.30 MHz | ≥ 1.5 and ≤ 2.5 MHz | yes | model bench |
| Phase margin (`phase_margin`) | 59.3 ° (ff) | ≥ 55 ° | yes | model bench |
| Integrated jitter, 10 kHz to 40 MHz (estimate) (`jitter`) | 0.91 ps (ss) | ≤ 1.5 ps | yes | model bench |
| Integrated jitter, stretch (estimate) (`jitter_stretch`) | 0.91 ps (ss) | ≤ 1.2 ps | yes | model bench |
| Reference spur, worst of 0.4 V, `vmid`, vdd − 0.4 V (`reference_spur`) | −80.5 dBc (ff) | ≤ -42 dBc | yes | pump bench |
| Static phase error, untrimmed, worst of the three levels (`static_phase_error`) | 55.8 ps (cold) | ≤ 80 ps | yes | pump bench |
| Static phase error with mismatch, 10 seeds at tt, ss and ff (`static_phase_error_mismatch`) | 79.4 ps (ss sample 8) | ≤ 80 ps | yes | pump bench, charge curves only |
| Missing reference flagged (`missing_reference`) | 6.12 cycles (cold) | ≤ 8 cycles | yes | outgate bench (transistors with the RTL) |
| Narrowest output pulse (`output_pulse`) | 43.40 % (cold) | ≥ 40 % | yes | outgate bench |
| Settling after a 1 ns step, tt (`lock_typical`) | 1.04 µs (tt) | ≤ 5 µs | yes | loop bench, settling run |
| Settling after a 1 ns step (`lock_corners`) | 1.31 µs (ss) | ≤ 5 µs | yes | loop bench, settling run (fitted oscillator and divider, the rest on transistors) |
| Count in ten reference cycles, cycles off 32 (`transistor_count`) | 0 (tt) | ≤ 0 | yes | loop bench, ten-cycle run (all transistors) |
| Correction of a 50 ps offset in ten cycles (`transistor_correction`) | 38.1 % (cold) | ≥ 5 % | yes | loop bench, ten-cycle run |
| Model against both runs (`model_agreement`) | 21.2 % (cold) | ≤ 20 % | **no** | loop bench and model |
| Power in lock, tt (`power`) | 13.84 mW (tt) | ≤ 36 mW | yes | loop bench, ten-cycle run |
| Logic bench failures (`logic_bench`) | 0 (tt) | ≤ 0 | yes | logic bench (RTL in Icarus) |
| Outputs unknown after reset (`logic_reset`) | 0 (tt) | ≤ 0 | yes | logic bench, reset test |
| Setup slack, slow and fast corners, 5 % derate (`logic_setup_slack`) | 0.722 ns (tt) | ≥ 0 ns | yes | flow bench (routed netlist) |
| Hold slack, slow and fast corners, 5 % derate (`logic_hold_slack`) | 0.109 ns (tt) | ≥ 0 ns | yes | flow bench |
| Routing violations (`logic_route`) | 0 (tt) | ≤ 0 | yes | flow bench |
| Derate applied (`logic_derate`) | 5 % (tt) | ≥ 5 % | yes | flow bench |
| Landing error (`landing_error`) | 29.3 MHz (cold) | ≤ 36 MHz | yes | vco bench |
| Reach about `vmid` (`tuning_reach`) | 73.7 MHz (cold) | ≥ 66 MHz | yes | vco bench |
| Kvco spread over the window (`kvco_spread`) | 7.6 % (cold) | ≤ 12 % | yes | vco bench |
| Holdover droop of `vctrl` (`holdover_droop`) | 12.3 mV (ss) | ≤ 20 mV | yes | outgate bench |
| Start-up margin from rest, lowest-Q band (`startup_margin`) | 2.19 (ss, −40 °C) | ≥ 2 | yes | startup deck |
| Start-up time from rest to 90 % amplitude (`startup_time`) | 4.3 ns (ss, −40 °C) | ≤ 200 ns | yes | startup deck |
| Largest terminal-pair voltage of a 1.8 V FET in steady oscillation (`device_voltage`) | 1.957 V (ff, 125 °C) | ≤ 1.95 V | **no** | stress deck |
| Largest junction forward bias in steady oscillation (`junction_forward`) | 0.083 V (ss, 125 °C) | ≤ 0.3 V | yes | stress deck |
| Largest varactor gate-to-well voltage (`varactor_voltage`) | 1.826 V (ff, −40 °C) | ≤ 2 V | yes | stress deck |
| `clk_out` duty cycle into 50 fF (`output_duty`) | 47.8 to 51.1 % | ≥ 45 and ≤ 55 % | yes | outbuf deck |
| `cal` level error at the end of the wait (`cal_error`) | 2.45 mV (ss, 125 °C) | ≤ 5 mV | yes | pfdcp deck |
| Duty monitor reading error (`duty_read_error`) | not measured in this run | ≤ 1 % | no | duty bench |
| Duty monitor reading error with mismatch (`duty_read_error_mismatch`) | not measured in this run | ≤ 1 % | no | duty bench |
| Drift of a held band, −40 to 125 °C (project row) (`temperature_drift`) | 13.5 MHz (cold) | ≤ 30 MHz | yes | vco bench |
| Kvco at the lock point, own temperature and both ends (project row) (`kvco_centre`) | 159.9 to 172.4 MHz/V | ≥ 144.3 and ≤ 183.7 MHz/V | yes | vco bench |
| Amplitude across an MSB switch, sequenced (project row) (`bandswitch_amplitude`) | 85.0 % (ss) | ≥ 80 % | yes | bandswitch bench |
| Settling after a drain/source release (project row) (`bandswitch_settle`) | 16.5 ns (cold) | ≤ 960 ns | yes | bandswitch bench |
| Largest device voltage across the switch sequence (project row) (`bandswitch_peak`) | 2.631 V (ff) | ≤ 1.95 V | **no** | bandswitch bench |
| Largest junction forward bias across the switch sequence (project row) (`bandswitch_forward`) | 0.773 V (ff) | ≤ 0.3 V | **no** | bandswitch bench |

The loop bandwidth row is the open-loop unity-gain crossover, as its row defines.

### Bench times

Wall and CPU seconds of each run in the same CI run, as each bench prints them in
`bench_seconds` and `cpu_seconds` (wall / CPU). Sign-off ran four corners side by side on 8
cores, and the command benches take their ngspice runs from eight machine-wide slots, so wall
times include the wait for a core. Rows with temperature ends give both runs.

| Bench | tt | ss | ff | cold | CPU, all runs |
|---|---|---|---|---|---|
| `vco` | 2244 / 2013 | 2154 / 1917 | 1466 / 1293 | 2321 / 2088 | 7311 s (4 runs) |
| `model` | 1927 / 2056 | 1926 / 2176 | 1974 / 2254 | 2046 / 2286 | 8772 s (4 runs) |
| `pump` | 556 / 493; samples 110 to 240 CPU each | 582 / 576 | 484 / 479 | 616 / 614 | 6927 s (34 runs) |
| `loop` | 4038 / 2953 | 3242 / 2327 | 3424 / 2947 | 2686 / 2905 | 11132 s (4 runs) |
| `outgate` | 2481 / 3483 | 1997 / 2880 | 3670 / 4605 | 3432 / 3497 | 14465 s (4 runs) |
| `bandswitch` | 1353 / 2472 | 1264 / 2343 | 1362 / 2542 | 1181 / 2284 | 9641 s (4 runs) |
| `startup` | −40 °C: 276 / 230, 125 °C: 242 / 204 | −40 °C: 276 / 228, 125 °C: 279 / 219 | −40 °C: 297 / 247, 125 °C: 265 / 218 | · | 1346 s (6 runs) |
| `stress` | −40 °C: 201 / 165, 125 °C: 175 / 156 | −40 °C: 182 / 164, 125 °C: 183 / 162 | −40 °C: 196 / 170, 125 °C: 191 / 172 | · | 989 s (6 runs) |
| `outbuf` | −40 °C: 389 / 349, 125 °C: 368 / 332 | −40 °C: 358 / 321, 125 °C: 351 / 314 | −40 °C: 402 / 354, 125 °C: 369 / 329 | · | 1999 s (6 runs) |
| `pfdcp` | −40 °C: 394 / 349, 125 °C: 458 / 364 | −40 °C: 437 / 345, 125 °C: 401 / 327 | −40 °C: 499 / 395, 125 °C: 470 / 376 | · | 2156 s (6 runs) |
| `logic` | 105 / 91 | · | · | · | 91 s (1 runs) |
| `flow` | 581 / 677 | · | · | · | 677 s (1 runs) |

The CPU column adds up every run of a bench. The runs listed add up to 65506 CPU
seconds, 136 minutes of 8 cores at perfect packing, before
the faults, each of which reruns its row at every corner. That is far over the 60 minutes on 8
cores that CI must stay within, so cutting CPU is the next work on this issue: the `vco`
bench reruns most of its points because the amplitude still moves over the count, the
`model` bench takes about 2100 CPU seconds a corner against 644 in a run at tt before the core
and varactor mends (its band and impulse-sensitivity runs grew most), the `loop` and `outgate` benches run the whole PLL on
transistors, and the `bank_bias_on_gate` fault reruns the `bandswitch` bench at every corner.

## Commands

The project needs `signoff`, the sign-off tool of the design machines, ngspice 45, the
SKY130 kit under `$PDK_ROOT`, Yosys with its built-in `read_slang`, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Icarus Verilog, Verilator, Magic, Netgen and
KLayout. `make deps` installs what a registry has (make,
ngspice, Icarus, Verilator, Magic, Netgen and KLayout from the distribution if missing, and
the Python packages of `requirements.txt`), and every command below runs it first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at tt (band fit, settling run, ten-cycle transistor run, model comparison) and prints its table |
| `make check` | runs the unit tests and the controller's lint, prints `signoff/pending`, draws the bank, then `signoff run signoff/bank.toml` and `signoff run signoff/arbona.toml` at every corner |
| `make layout` | draws the bank with `layout/bank.tcl` into `build/layout/bank.gds` |
| `make outgate` | runs the `outgate` bench at tt, ss, ff and cold, one after another, and appends its figures to `doc/records/outgate.txt` |
| `make bandswitch-together` | runs the `bandswitch` bench at tt, ss, ff and cold with the unsequenced switch too (gate and drain/source together), and appends its figures to `doc/records/bandswitch.txt` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes `doc/records/crossings.md` |
| `make flow` | runs the controller through the stock OpenROAD flow (the `flow` bench, about 5 minutes on two cores) |
| `make bench BENCH=vco CORNER=ss` | runs one bench at one corner |
| `make lint` | Verilator and Yosys lint of `rtl/` |
| `make plots` | draws the datasheet's plots from the last sign-off run |
| `$PYTHON_EXE doc/layout_plot.py` | draws the bank's layout plot from `build/layout/bank.gds` |

`make check` is the test command that CI runs. The last line of `signoff run` is the verdict.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells and the two parent netlists |
| `rtl/` | controller RTL, one module a file |
| `model/` | loop model: open loop, noise, event-driven loop |
| `layout/` | the bank's Magic script |
| `flow/` | the controller's configuration, SDC and script for the stock OpenROAD flow |
| `benches/` | plain ngspice decks (`vco`, `startup`, `stress`, `outbuf`, `pfdcp`, `bank_ac`, the `outgate` template and its controller wrapper, and the design decks) |
| `arbona/` | command benches (`loop`, `pump`, `bandswitch`, `model`, `logic`, `outgate`, `flow`), their measurements and the crossings' runner |
| `tests/` | unit tests; `tests/logic/` the cocotb cases and reset test, `tests/faults/` the planted faults, `tests/cases/` inputs |
| `signoff/` | sign-off configurations (`arbona.toml`, `bank.toml`), the locked limits and the pending list |
| `doc/` | datasheet, controller, design review table, failure notes, plots, and `records/` with the figures that make targets append |
