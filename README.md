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
gate give a glitch-free `clk_out` that a controller parks low on command.

This first cut closes the whole loop on transistors at the typical corner. The controller
RTL, the loop model, the corner benches, the bank layout and the planted faults are not built
yet; `signoff/pending` lists each of them.

## Block diagram

```
 ref 125 MHz --+-------------------> pfd --up/dn--> cp --> loop_filter --vctrl--+
               |                      ^  wide        ^ cal: vmid, vlo, vhi      |
               |                      | fb 125 MHz   |                          v
               |  tspc_div2 x4 <------+-- cml2cmos <-- div2_cml <---------- vco (coil, vco_core,
               |       | /64: clk_div 62.5 MHz                                   varactor, bank)
               +--> controller (not built yet) --band_g/band_ds, cal, cp_en, trim-->  |
                       | out_en                                                      v
                       +------------------------------> out_gate <-- out_buf <-- tank
                                                            |
                                                      clk_out 4 GHz, 50 fF
```

Every block is one hand-written SPICE subcircuit in `cells/`, sized in comments beside its
devices. `cells/vco.spice` and `cells/pll.spice` are the parent netlists that benches include.

## Results

All figures are from simulations of the schematic netlists with estimated wire loads, at
the typical corner (tt: 1.8 V, 27 °C) unless the row says otherwise. None is from an extracted
layout. The loop figures come from one run of the loop bench (`make loop`, or the sign-off run
in CI); the block figures from the block decks named.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Settling after a 1 ns phase step to within ±10 ps, held 1 µs (`settle_us`) | 1.20 µs | ≤ 5 µs | loop bench, settling run: PFD, pump, filter and bias on transistors, oscillator and divider behavioural, fitted at tt |
| Static phase error at the end of the settling run | 3.4 ps | | loop bench, settling run, tt |
| Largest deviation from 32 oscillator cycles in a reference cycle (`count_error`) | 0 | 0 | loop bench, ten-cycle run, every block on transistors, tt |
| Share of a 50 ps offset removed in ten reference cycles (`correction_pct`) | 58.4 % | ≥ 5 % | loop bench, ten-cycle run, tt |
| Supply power in lock, every analog block (`power_mw`) | 11.4 mW | ≤ 36 mW | loop bench, ten-cycle run, tt |
| Preset `vctrl` for 4.000 GHz in band 8 | 1.130 V | | loop bench, pre-runs, tt |
| Band 0 and band 15 at `vmid` | 4.517, 3.648 GHz | 4.10, 3.90 GHz at the window's ends | band deck, tt |
| Kvco, reach about `vmid`, Kvco spread in band 8 | 164 MHz/V, 75 MHz, 9.0 % | reach ≥ 66 MHz at ss, spread ≤ 12 % | band deck, tt |
| Smallest tank amplitude, MSB switched sequenced and together | 1.18 V, 0.75 V | | bandswitch deck, tt |
| Shift of band 8 at `vmid` from −40 to 125 °C | 41.0 MHz | ≤ 30 MHz (project row) | drift deck, tt |

At ss and ff the same sign-off run gives the figures below.

| Figure | tt | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) | Limit |
|---|---|---|---|---|
| band used (nearest 4 GHz at `vmid`) | 8 | 7 | 8 | |
| `settle_us` | 1.20 | 1.29 | 1.35 | ≤ 5 µs |
| `count_error` | 0 | 0 | 0 | 0 |
| `correction_pct` | 58.4 | 53.1 | 61.1 | ≥ 5 % |
| `power_mw` | 11.4 | 6.5 | 14.5 | ≤ 36 mW at tt |
| band 0, band 15 at `vmid` (GHz) | 4.517, 3.648 | 4.560, 3.566 | 4.424, 3.686 | |
| reach about `vmid`, Kvco spread (band deck) | 75 MHz, 9.0 % | 64 MHz, 20.7 % | 78 MHz, 11.0 % | ≥ 66 MHz at ss, ≤ 12 % |
| shift of band 8 from −40 to 125 °C (drift deck) | 41.0 MHz | 38.8 MHz | 23.3 MHz | ≤ 30 MHz |

The loop closes and holds at all three corners. At ss the varactor's reach (64 MHz) and its
Kvco spread (20.7 %) miss the plan's figures, which the `vco` bench will hold as rows once it
is built.

Sign-off runs the loop bench and the drift deck at every corner. The other block decks are
design benches, run at one corner with `make bench BENCH=name`. `doc/datasheet.md` has the block figures and the
ports.

## Commands

The project needs `signoff`, the sign-off tool installed on the design machines, with
ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest
(matplotlib only for `doc/plots.py`, which draws the datasheet's plots from a loop run).

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at tt (block benches, settling run, ten-cycle transistor run) and prints its table |
| `make check` | runs the unit tests, prints `signoff/pending`, then `signoff run signoff/arbona.toml` at every corner |
| `make bench BENCH=band CORNER=tt` | runs one block deck at one corner |

`make check` is the test command that CI runs. The last line of `signoff run` is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, which is the state of this first cut.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells and the two parent netlists |
| `benches/` | block decks in plain ngspice |
| `arbona/` | the loop bench and its measurements (Python) |
| `tests/` | unit tests of the measurements; `tests/cases/` holds their inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure notes, plots |
