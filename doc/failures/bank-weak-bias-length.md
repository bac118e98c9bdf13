# Bank weak bias devices too long

## What failed

The first weak bias inverters on the switch terminals used L = 4 µm (PMOS) and L = 8 µm (NMOS) at w = 0.42 µm. In the first `bandswitch` run at tt the MSB terminals came back up with a time constant of about 200 ns after `ds3` fell, and 50 ns after the release the tank was still 29 MHz below its starting frequency. The bank's Q with every cell off was 87.

## Cause

A long on-channel is a distributed RC line. Its gate capacitance along a resistive channel loads the terminal with loss, and its resistance against the 450 fF of MIM and junction on each MSB terminal sets a slow pull-up.

## Fix

The lengths went to 2 µm (PMOS) and 4 µm (NMOS). The bank's Q with every cell off rose to 109. In the next `bandswitch` run the MSB terminals were at 0.10 V (average) when `g3` rose, 128 ns after `ds3`. The pull-up after `ds3` falls is still slow. About 80 ns after the release the tank was 22 MHz below its starting frequency, and this was left open.

The smaller bank cells (see `bank-lsb-landing.md`) put less capacitance on each terminal, and the weak devices were kept at 2 µm and 4 µm, which leaves the bank's Q with every cell off at 130 (tt). With the first of the smaller banks driven on its own by a forced tank sine, the MSB cell's capacitance came within 0.3 fF (under 1 MHz) of its final value about 130 ns after the release. The `bandswitch` bench with the controller's sequence now prints:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `settle_ns` (MSB off, from the release) | 104.5 | 148.9 | 72.3 | ≤ 960 |
| `settle_msb_on_ns` | 32.3 | 30.1 | 29.4 | |
| `amp_ratio_pct` | 86.7 | 84.7 | 82.7 | ≥ 80 |
| `amp_ratio_together_pct` (every edge at once) | 72.5 | 63.2 | 72.6 | |

Each settle time is well inside the controller's 960 ns wait, so no change to the weak devices was needed.

## Run

`bandswitch` bench at tt, schematic, first and second runs. AC of the bank alone at 4 GHz (`build/scratch/vco/bank_ac.sp`). With the present cells, `signoff sim signoff/arbona.toml bandswitch` at tt, ss and ff, schematic, and the forced-sine deck `bsw.sp` in `build/work/osc-design/` (not kept).
