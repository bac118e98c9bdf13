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
other blocks are schematics with estimated wire loads. The controller's place and route is
not built yet, and `signoff/pending` lists it with the rows that are measured and not met.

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

The figures below are the worst over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, low). Every oscillator, pump, model, loop and output
figure is simulated on the extracted bank, with the other blocks as schematics. Most come from
the clean-clone CI run of commit 48676dd, whose circuits and benches this commit keeps (it only
takes the `outgate` bench out of the sign-off run). That run failed on run time: the `outgate`
bench's band-switch run passed the 15-minute limit for one ngspice run at every corner, and
with it the `loop` bench's settling run at ff (`doc/failures/outgate-ci-run-time.md`). So the
`loop` figures at ff, the `bandswitch` figures and the `outgate` figures come from design runs
of the same circuits, named in the table. Model figures are estimates from simulated blocks.
`doc/datasheet.md` gives every corner.

| Row | Worst figure | Limit | Run |
|---|---|---|---|
| Coverage, band 15 at 0.4 V (`coverage_low`) | 3.600 GHz (ff) | ≤ 3.90 GHz | vco bench, CI of 48676dd |
| Coverage, band 0 at vdd − 0.4 V (`coverage_high`) | 4.212 GHz (ff) | ≥ 4.10 GHz | vco bench, CI of 48676dd |
| Overlap of adjacent bands (`band_overlap`) | 79.3 MHz (ss) | ≥ 1 MHz | vco bench, CI of 48676dd |
| Landing error (`landing_error`) | 28.6 MHz (ss) | ≤ 36 MHz | vco bench, CI of 48676dd |
| Reach about `vmid` (`tuning_reach`) | 68.7 MHz (ss) | ≥ 66 MHz | vco bench, CI of 48676dd |
| Kvco spread over the window (`kvco_spread`) | 9.1 % (ff) | ≤ 12 % | vco bench, CI of 48676dd |
| Kvco at the lock point (project row `kvco_centre`) | 155.2 to 171.8 MHz/V | 144.3 to 183.7 MHz/V | vco bench, CI of 48676dd |
| Drift of a held band, −40 to 125 °C (project row `temperature_drift`) | 20.3 MHz (ff) | ≤ 30 MHz | vco bench, CI of 48676dd |
| Bank Q at 4 GHz over the 16 codes (`bank_q`, `signoff/bank.toml`) | 27.6 (ss) | ≥ 25 | bank_ac bench, CI of 48676dd |
| Amplitude across an MSB switch, sequenced (project row `bandswitch_amplitude`) | 84.8 % (ss) | ≥ 80 % | bandswitch bench, design runs (`signoff sim`) |
| Settling after a drain/source release (project row `bandswitch_settle`) | 147.6 ns (ss) | ≤ 960 ns | bandswitch bench, design runs |
| Lock from preset codes, search included (`lock_time`) | 24.4 µs (ss) | ≤ 30 µs | model bench, CI of 48676dd (the RTL against the event-driven loop) |
| Loop bandwidth (`loop_bandwidth`) | 1.71 to 2.23 MHz | 1.5 to 2.5 MHz | model bench, CI of 48676dd |
| Phase margin (`phase_margin`) | 60.5° (ff) | ≥ 55° | model bench, CI of 48676dd |
| Integrated jitter, 10 kHz to 40 MHz (`jitter`, estimate) | 1.28 ps (ss) | ≤ 1.5 ps (stretch 1.2 ps, missed at ss) | model bench, CI of 48676dd |
| Reference spur (`reference_spur`) | −78.2 dBc (ss) | ≤ −42 dBc | pump bench, CI of 48676dd |
| Static phase error, untrimmed (`static_phase_error`) | 33.1 ps (ss) | ≤ 80 ps | pump bench, CI of 48676dd |
| Static phase error with mismatch, 10 seeds a corner (`static_phase_error_mismatch`) | 76.5 ps (ss, seed 8) | ≤ 80 ps | pump bench, CI of 48676dd |
| Missing reference flagged (`missing_reference`) | 6.13 cycles (ss) | ≤ 8 cycles | outgate bench, `make outgate` (pending: outside CI) |
| Narrowest output pulse (`output_pulse`) | 1.08 % (ss), missed | ≥ 40 % | outgate bench, `make outgate` (pending) |
| Holdover droop of `vctrl` (`holdover_droop`) | 29.8 mV (ss), missed at tt (25.3) and ss | ≤ 20 mV | outgate bench, `make outgate` (pending) |
| Settling after a 1 ns step (`lock_typical`, `lock_corners`) | 1.38 µs (ss) | ≤ 5 µs | loop bench, settling run (fitted oscillator and divider, the rest on transistors); tt and ss in CI of 48676dd, ff a design run |
| Count in ten reference cycles (`transistor_count`) | 0 cycles off 32 | 0 | loop bench, ten-cycle run (all transistors) |
| Correction of a 50 ps offset in ten cycles (`transistor_correction`) | 48.0 % (ss) | ≥ 5 % | loop bench, ten-cycle run |
| Model against both runs (`model_agreement`) | 10.2 % (ss) | ≤ 20 % | loop bench and model |
| Power in lock (`power`) | 12.13 mW (tt) | ≤ 36 mW | loop bench, ten-cycle run, CI of 48676dd |
| Logic bench failures (`logic_bench`) | 0 of 39 cases | 0 | logic bench (RTL in Icarus), CI of 48676dd |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | logic bench, reset test, CI of 48676dd |
| Setup and hold slack, routing, derate (`logic_*`) | not built | ≥ 0 ns, 0, ≥ 5 % | flow bench, pending |

The stretch row for jitter (1.2 ps) is printed and gates nothing. `signoff run
signoff/bank.toml` ended with SIGNOFF PASS in that CI run (DRC, LVS, extraction, `bank_q` at
three corners and the layout fault caught). `signoff run signoff/arbona.toml` did not finish
there. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed
stands on the pending list.

### Bench times

Wall time of one run at one corner, as each bench prints it in `bench_seconds`.

| Bench | tt | ss | ff | Cores | Run |
|---|---|---|---|---|---|
| `vco` | 447 s | 407 s | 438 s | 1 | CI of 48676dd |
| `bandswitch` | 1211 s | 792 s | 754 s | 2 | design runs |
| `pump` (each of 11 runs a corner) | 177 s | 169 s | 176 s | 1 | CI of 48676dd |
| `model` | 764 s | 796 s | 852 s | 1 to 2 | CI of 48676dd |
| `loop` | 1517 s | 1479 s | 1037 s (design run) | 2 | CI of 48676dd; ff a design run |
| `logic` (no corners) | 79 s | | | 1 | CI of 48676dd |
| `bank_ac` (`signoff/bank.toml`) | 1 s | 1 s | 1 s | 1 | CI of 48676dd |
| `outgate_events` (`make outgate`, outside CI) | 1786 s | 1640 s | 2042 s | 3 | design runs of 6589fb1, the corners side by side |

The CI run carried 17 to 19 ngspice processes on 8 cores while the `outgate`, `loop` and
`bandswitch` benches ran together, so its times are about twice what a quiet machine gives,
and it was stopped by hand after the `outgate` and `loop` time-outs, before its `bandswitch` runs
and the faults had finished. The last
complete CI run, of commit dad879a before the bank was drawn, took 4431 s, and the landing of
a52aa52 3475 s, against the 30-minute aim.

## Commands

The project needs `signoff`, the sign-off tool of the design machines, ngspice 45, the
SKY130 kit under `$PDK_ROOT`, Yosys with its built-in `read_slang`, Icarus Verilog,
Verilator, Magic, Netgen and KLayout. `make deps` installs what a registry has (make,
ngspice, Icarus, Verilator, Magic, Netgen and KLayout from the distribution if missing, and
the Python packages of `requirements.txt`), and every command below runs it first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at tt (band fit, settling run, ten-cycle transistor run, model comparison) and prints its table |
| `make check` | runs the unit tests and the controller's lint, prints `signoff/pending`, draws the bank, then `signoff run signoff/bank.toml` and `signoff run signoff/arbona.toml` at every corner |
| `make layout` | draws the bank with `layout/bank.tcl` into `build/layout/bank.gds` |
| `make outgate` | runs the `outgate_events` bench at tt, ss and ff, one after another (about 25 minutes each on three cores), and appends its figures to `doc/records/outgate.txt`; CI does not run it |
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
| `benches/` | plain ngspice decks (`vco`, `bank_ac`, the `outgate` template and its controller wrapper, and the design decks) |
| `arbona/` | command benches (`loop`, `pump`, `bandswitch`, `model`, `logic`, `outgate`) and their measurements |
| `tests/` | unit tests; `tests/logic/` the cocotb cases and reset test, `tests/faults/` the planted faults, `tests/cases/` inputs |
| `signoff/` | sign-off configurations (`arbona.toml`, `bank.toml`), the locked limits and the pending list |
| `doc/` | datasheet, controller, design review table, failure notes, plots, and `records/` with the figures of make targets run outside CI |
