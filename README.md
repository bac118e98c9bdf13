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

Every analog block is still a schematic with estimated wire loads. The bank layout, the
`outgate` bench and the controller's place and route are not built yet; `signoff/pending`
lists them.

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

Every figure below is from a clean-clone CI run (`make check`) of commit dad879a, whose cells,
benches and tests this commit keeps unchanged (schematic netlists with estimated wire loads, no
extracted layout) and is the worst over tt (1.8 V, 27 °C),
ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, −40 °C, low). Model
figures are estimates from simulated blocks. `doc/datasheet.md` gives every corner.

| Row | Worst figure | Limit | Run |
|---|---|---|---|
| Coverage, band 15 at 0.4 V (`coverage_low`) | 3.648 GHz (ff) | ≤ 3.90 GHz | vco bench |
| Coverage, band 0 at vdd − 0.4 V (`coverage_high`) | 4.363 GHz (ff) | ≥ 4.10 GHz | vco bench |
| Overlap of adjacent bands (`band_overlap`) | 76.5 MHz (ss) | ≥ 1 MHz | vco bench |
| Landing error (`landing_error`) | 28.5 MHz (ss) | ≤ 36 MHz | vco bench |
| Reach about `vmid` (`tuning_reach`) | 70.8 MHz (ss) | ≥ 66 MHz | vco bench |
| Kvco spread over the window (`kvco_spread`) | 8.9 % (ff) | ≤ 12 % | vco bench |
| Kvco at the lock point (project row `kvco_centre`) | 156.5 to 172.6 MHz/V | 144.3 to 183.7 MHz/V | vco bench |
| Drift of a held band, −40 to 125 °C (project row `temperature_drift`) | 19.6 MHz (ff) | ≤ 30 MHz | vco bench |
| Amplitude across an MSB switch, sequenced (project row `bandswitch_amplitude`) | 82.7 % (ff) | ≥ 80 % | bandswitch bench |
| Settling after a drain/source release (project row `bandswitch_settle`) | 148.7 ns (ss) | ≤ 960 ns | bandswitch bench |
| Lock from preset codes, search included (`lock_time`) | 24.7 µs (ff) | ≤ 30 µs | model bench, the RTL against the event-driven loop |
| Loop bandwidth (`loop_bandwidth`) | 1.66 to 2.23 MHz | 1.5 to 2.5 MHz | model bench |
| Phase margin (`phase_margin`) | 60.5° (ff) | ≥ 55° | model bench |
| Integrated jitter, 10 kHz to 40 MHz (`jitter`, estimate) | 1.28 ps (ss) | ≤ 1.5 ps (stretch 1.2 ps, missed at ss) | model bench |
| Reference spur (`reference_spur`) | −78.5 dBc (ss) | ≤ −42 dBc | pump bench |
| Static phase error, untrimmed (`static_phase_error`) | 33.1 ps (ss) | ≤ 80 ps | pump bench |
| Static phase error with mismatch, 10 seeds a corner (`static_phase_error_mismatch`) | 76.5 ps (ss, seed 8) | ≤ 80 ps | pump bench |
| Missing reference flagged (`missing_reference`) | not built | ≤ 8 cycles | outgate bench, pending |
| Narrowest output pulse (`output_pulse`) | not built | ≥ 40 % | outgate bench, pending |
| Holdover droop of `vctrl` (`holdover_droop`) | not built | ≤ 20 mV | outgate bench, pending |
| Settling after a 1 ns step (`lock_typical`, `lock_corners`) | 1.38 µs (ss) | ≤ 5 µs | loop bench, settling run (fitted oscillator and divider, the rest on transistors) |
| Count in ten reference cycles (`transistor_count`) | 0 cycles off 32 | 0 | loop bench, ten-cycle run (all transistors) |
| Correction of a 50 ps offset in ten cycles (`transistor_correction`) | 50.5 % (ss) | ≥ 5 % | loop bench, ten-cycle run |
| Model against both runs (`model_agreement`) | 10.0 % (ff) | ≤ 20 % | loop bench and model |
| Power in lock (`power`) | 11.75 mW (tt) | ≤ 36 mW | loop bench, ten-cycle run |
| Logic bench failures (`logic_bench`) | 0 of 39 cases | 0 | logic bench (RTL in Icarus) |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | logic bench, reset test |
| Setup and hold slack, routing, derate (`logic_*`) | not built | ≥ 0 ns, 0, ≥ 5 % | flow bench, pending |

The stretch row for jitter (1.2 ps) is printed and gates nothing. That run's last line was
SIGNOFF OPEN: the `spec` check passed 25 of 32 items with every failure on the pending list,
and the `faults` check caught all three planted faults. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list.

### Bench times

Wall time of one run at one corner in the sign-off run (8 cores, corners side by side), as
each bench prints it in `bench_seconds`.

| Bench | tt | ss | ff | Cores |
|---|---|---|---|---|
| `vco` | 568 s | 512 s | 541 s | 1 |
| `bandswitch` | 1370 s | 1286 s | 1348 s | 2 |
| `pump` (each of 11 runs a corner) | 190 s | 185 s | 216 s | 1 |
| `model` | 923 s | 876 s | 973 s | 1 to 2 |
| `loop` | 1339 s | 1256 s | 1393 s | 2 |
| `logic` (no corners) | 77 s | | | 1 |

The machine ran every bench and corner side by side, with more ngspice runs than cores at
times, so these times are longer than a quiet machine gives (the `loop` bench took 10 to 12
minutes alone). The spec check of the sign-off run took 2884 s and the whole CI run 4431 s, against the 30-minute aim.

## Commands

The project needs `signoff`, the sign-off tool of the design machines, ngspice 45, the
SKY130 kit under `$PDK_ROOT`, Yosys with its built-in `read_slang`, Icarus Verilog and
Verilator. `make deps` installs what a registry has (Icarus, Verilator and make from the
distribution if missing, and the Python packages of `requirements.txt`), and every command
below runs it first.

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at tt (band fit, settling run, ten-cycle transistor run, model comparison) and prints its table |
| `make check` | runs the unit tests and the controller's lint, prints `signoff/pending`, then `signoff run signoff/arbona.toml` at every corner |
| `make bench BENCH=vco CORNER=ss` | runs one bench at one corner |
| `make lint` | Verilator and Yosys lint of `rtl/` |
| `make plots` | draws the datasheet's plots from the last sign-off run |

`make check` is the test command that CI runs. The last line of `signoff run` is the verdict.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells and the two parent netlists |
| `rtl/` | controller RTL, one module a file |
| `model/` | loop model: open loop, noise, event-driven loop |
| `benches/` | plain ngspice decks (`vco` and the design decks) |
| `arbona/` | command benches (`loop`, `pump`, `bandswitch`, `model`, `logic`) and their measurements |
| `tests/` | unit tests; `tests/logic/` the cocotb cases and reset test, `tests/faults/` the planted faults, `tests/cases/` inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, controller, design review table, failure notes, plots |
