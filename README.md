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

The figures below are the worst over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, low). Every oscillator, pump, model, loop, band-switch
and output figure is simulated on the extracted bank, with the other blocks as schematics.
All of them come from the clean-clone CI run of commit b6ad061, the last commit that changed a
circuit, a bench or the RTL. Model figures are estimates from simulated blocks.
`doc/datasheet.md` gives every corner.

| Row | Worst figure | Limit | Run |
|---|---|---|---|
| Coverage, band 15 at 0.4 V (`coverage_low`) | 3.600 GHz (ff) | ≤ 3.90 GHz | vco bench |
| Coverage, band 0 at vdd − 0.4 V (`coverage_high`) | 4.212 GHz (ff) | ≥ 4.10 GHz | vco bench |
| Overlap of adjacent bands (`band_overlap`) | 79.3 MHz (ss) | ≥ 1 MHz | vco bench |
| Landing error (`landing_error`) | 28.6 MHz (ss) | ≤ 36 MHz | vco bench |
| Reach about `vmid` (`tuning_reach`) | 68.7 MHz (ss) | ≥ 66 MHz | vco bench |
| Kvco spread over the window (`kvco_spread`) | 9.2 % (ff) | ≤ 12 % | vco bench |
| Kvco at the lock point (project row `kvco_centre`) | 155.3 to 171.9 MHz/V | 144.3 to 183.7 MHz/V | vco bench |
| Drift of a held band, −40 to 125 °C (project row `temperature_drift`) | 20.3 MHz (ff) | ≤ 30 MHz | vco bench |
| Bank Q at 4 GHz over the 16 codes (`bank_q`, `signoff/bank.toml`) | 27.6 (ss) | ≥ 25 | bank_ac bench |
| Amplitude across an MSB switch, sequenced (project row `bandswitch_amplitude`) | 84.8 % (ss) | ≥ 80 % | bandswitch bench |
| Settling after a drain/source release (project row `bandswitch_settle`) | 147.6 ns (ss) | ≤ 960 ns | bandswitch bench |
| Lock from preset codes, search included (`lock_time`) | 24.4 µs (ss) | ≤ 30 µs | model bench (the RTL against the event-driven loop) |
| Loop bandwidth (`loop_bandwidth`) | 1.72 to 2.27 MHz | 1.5 to 2.5 MHz | model bench |
| Phase margin (`phase_margin`) | 60.5° (ff) | ≥ 55° | model bench |
| Integrated jitter, 10 kHz to 40 MHz (`jitter`, estimate) | 0.93 ps (ss) | ≤ 1.5 ps | model bench |
| Integrated jitter, stretch (`jitter_stretch`, estimate) | 0.93 ps (ss) | ≤ 1.2 ps | model bench |
| Reference spur (`reference_spur`) | −78.3 dBc (ss) | ≤ −42 dBc | pump bench |
| Static phase error, untrimmed (`static_phase_error`) | 25.8 ps (ss) | ≤ 80 ps | pump bench |
| Static phase error with mismatch, 10 seeds a corner (`static_phase_error_mismatch`) | 55.5 ps (ss, sample 8) | ≤ 80 ps | pump bench |
| Missing reference flagged (`missing_reference`) | 6.12 cycles (ss) | ≤ 8 cycles | outgate bench (transistors with the RTL) |
| Narrowest output pulse (`output_pulse`) | 47.93 % (ss) | ≥ 40 % | outgate bench |
| Holdover droop of `vctrl` (`holdover_droop`) | 12.0 mV (ss) | ≤ 20 mV | outgate bench |
| Settling after a 1 ns step (`lock_typical`, `lock_corners`) | 1.41 µs (ss) | ≤ 5 µs | loop bench, settling run (fitted oscillator and divider, the rest on transistors) |
| Count in ten reference cycles (`transistor_count`) | 0 cycles off 32 | 0 | loop bench, ten-cycle run (all transistors) |
| Correction of a 50 ps offset in ten cycles (`transistor_correction`) | 55.0 % (ss) | ≥ 5 % | loop bench, ten-cycle run |
| Model against both runs (`model_agreement`) | 9.6 % (ff) | ≤ 20 % | loop bench and model |
| Power in lock (`power`, at the typical corner) | 13.32 mW (tt; 16.64 mW at ff) | ≤ 36 mW | loop bench, ten-cycle run |
| Logic bench failures (`logic_bench`) | 0 of 39 cases | 0 | logic bench (RTL in Icarus) |
| Outputs unknown after reset (`logic_reset`) | 0 | 0 | logic bench, reset test |
| Setup slack, slow and fast corners, 5 % derate (`logic_setup_slack`) | 0.722 ns | ≥ 0 ns | flow bench (routed netlist) |
| Hold slack, slow and fast corners, 5 % derate (`logic_hold_slack`) | 0.109 ns | ≥ 0 ns | flow bench |
| Routing violations (`logic_route`) | 0 | 0 | flow bench |
| Derate applied (`logic_derate`) | 5 % | ≥ 5 % | flow bench |

In that CI run `signoff run signoff/bank.toml` ended with SIGNOFF PASS (DRC, LVS, extraction,
`bank_q` at three corners and the layout fault caught), and `signoff run signoff/arbona.toml`
ended with SIGNOFF PASS: 32 of 32 spec items passed and the three planted faults were caught
(`bank_bias_on_gate` gave `amp_ratio_pct` 66.5 % at ss, `pump_source_half` a bandwidth of
0.77 to 0.97 MHz, `sequencer_gate_first` 201 failed checks). Only SIGNOFF PASS is signed off.

At the crossings of the ranges, run outside CI by `make crossings` on the pump before its
nmos mirror was lengthened, three blocks miss at ss, −40 °C, 1.71 V: Kvco at the lock point
is 204.7 MHz/V against 183.7, the output buffer gives no clock, and the pump's `cal` hold
stays 144 mV short of `vhi`. `doc/records/crossings.md` has every figure, and
`signoff/pending` lists the three as finds with the other measured ones.

### Bench times

Wall time of one run at one corner, as each bench prints it in `bench_seconds`, from the CI
run of b6ad061. Every ngspice run of a command bench first takes one of eight machine-wide
slots, so the command benches never load the machine past its cores, and their times include
the wait for a slot. The longest single ngspice run in that CI run took 457 s
(`msb_off_sequenced` of `bandswitch` at ss), against the 900 s limit that each run has.

| Bench | tt | ss | ff | ngspice runs side by side |
|---|---|---|---|---|
| `vco` (deck) | 488 s | 484 s | 476 s | 1 |
| `bandswitch` | 1105 s | 759 s | 590 s | 2 |
| `pump` (each of 11 runs a corner) | 179 to 277 s | | | 1 |
| `model` | 725 s | 662 s | 696 s | up to 4 |
| `loop` | 1250 s | 1269 s | 1278 s | up to 4 |
| `outgate` | 1008 s | 833 s | 1115 s | 4 |
| `logic` (no corners) | 58 s | | | 1 |
| `flow` (no corners) | 327 s | | | OpenROAD on 2 cores |
| `bank_ac` (`signoff/bank.toml`) | 0 to 1 s | | | 1 |

The whole CI run took 3859 s (64 minutes), over the 30-minute aim and inside CI's limit of
120 minutes: the sign-off run's rows took 2699 s and the three faults 1143 s, because a fault
reruns the `model` or `bandswitch` bench at every corner. The unsequenced band switch, which
doubled the `bandswitch` bench, is now `make bandswitch-together`, and a reference-stop run
of `outgate` ends 8 ns after `out_en` falls, about 128 ns instead of 155 to 163 ns.

A second clean-clone CI run, of commit e2526b0 (documents only after b6ad061), gave the same
figures for every row and SIGNOFF PASS on both configurations in 4946 s (82 minutes). The
machine ran slower there: `loop` took 1719 to 1900 s, `outgate` 1404 to 1754 s, and the
longest single ngspice run 733 s (`msb_on_sequenced` of `bandswitch` at tt, no wait for a slot).

The settling run of `loop` now runs in ngspice's pipe mode. It pauses every 0.1 µs once the
1 µs hold could first be shown, and ends at the first pause where the phase error has held,
with 6.1 µs as its bound. It used to run 3.0 µs, and 6.1 µs again from the start when that was
too short. At tt this ended the run at 2.14 µs and gave the same `settle_us` (1.055 µs). In
two `signoff sim ... loop --corner tt` runs on a machine shared with other work, the bench
took 3500 CPU seconds before this change and 3201 after, with every row's figure unchanged.
The bench also no longer runs the pump's noise and small-signal gain, which no loop figure
reads, and a band search round no longer runs a band next to one that is already known.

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
