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

RESULTS_TABLE

Only the loop bench is run by sign-off. The block decks are design benches, run by hand at
one corner with `make bench BENCH=name`. `doc/datasheet.md` has the block figures and the
ports.

## Commands

The project needs `signoff`, the sign-off tool installed on the design machines, with
ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and pytest.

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
