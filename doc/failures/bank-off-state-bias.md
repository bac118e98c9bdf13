# Bank off-state terminals above the device rating

## What failed

An off bank cell held its switch terminals at vdd through its weak PMOS. The tank's swing reaches each terminal through its MIM, so at ff, 1.89 V, 27 °C in band 0 a terminal rose to 2.48 V. With the switch gate at 0 V that put 2.45 V across the switch oxide, and the weak PMOS's drain junction was forward biased by 0.59 V. The kit's device details give 1.95 V for |Vgs|, |Vgd| and |Vds| of its 1.8 V FETs and 0.3 V of forward bias for a junction.

## Cause

A terminal held at vdd has no room above it. The swing on a terminal is about ±0.6 V at ff, so any DC level above 1.36 V breaks the oxide rating and any level above vdd − 0.3 V forward biases the PMOS drain into its well.

## Fix

The weak pull-ups now take their source from `voff`, a divider of two equal `res_xhigh_po_0p35` resistors (l = 20 µm, 7 µA) drawn below the cells. Being one resistor kind, the divider gives vdd/2 at every corner and temperature (0.86 to 0.95 V), and an off terminal settles within about 15 mV of it. The swing then stays between about 0.3 V and 1.5 V. The weak PMOS sees only vdd/2 of gate drive, so it also loads the tank less, and the bank's Q with every cell off rose from 259 to 2010 (tt, extracted).

The divider later gained a third tap, `von`, for the on-state terminals, and now takes 28 µA (see `stress-band15-on-gate.md`). `voff` is still vdd/2.

The lower reverse bias adds junction capacitance to an off cell. The extracted bank's capacitance at 4 GHz moved as follows (`bank_ac`, words as in lock):

| Figure (fF) | tt before | tt after | Change |
|---|---|---|---|
| `c_code0` (every cell off) | 231.48 | 233.91 | +2.43 |
| `c_code8` (MSB on) | 365.25 | 366.02 | +0.77 |
| `c_code15` (every cell on) | 479.30 | 479.30 | 0 |
| MSB step (`cstep_b3`) | 133.77 | 132.11 | −1.66 |
| LSB step (`cstep_b0`) | 15.55 | 15.60 | +0.05 |

## Results

`stress` deck on the extracted bank, worst of band 0 and band 15 at both window ends. Each column is one run of `signoff sim signoff/arbona.toml stress` at the corner and temperature named (ss at −40 °C is the `cold` corner's process, supply and temperature, and `--corner cold` gave the same figures to the last digit).

| Figure (V) | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 27 °C | ff 125 °C | Limit |
|---|---|---|---|---|---|---|---|---|
| `peak_v` | 1.840 | 1.853 | 1.758 | 1.776 | 1.938 | 1.934 | 1.927 | ≤ 1.95 |
| `forward_v` | 0.048 | 0.056 | 0.052 | 0.070 | 0.059 | 0.053 | 0.050 | ≤ 0.3 |
| `varactor_v` | 1.898 | 1.842 | 1.795 | 1.744 | 1.998 | 1.977 | 1.942 | ≤ 2.0 |

The largest device voltage is in band 15, on a cell that is on: its switch gate stands at vdd while the terminals dip below ground with the tank's common mode. The off cells' worst is 1.63 V (ff, −40 °C, band 0 at vdd − 0.4 V). The varactor's worst is in band 0 at 0.4 V, and at ff −40 °C it keeps only 2 mV to its rating, on the varactor of this branch.

The `vco` bench at tt on the extracted bank gave a landing error of 25.2 MHz (within 36 MHz), band 15 at 0.4 V at 3.598 GHz and band 0 at vdd − 0.4 V at 4.289 GHz.

These figures hold only once an off terminal has settled near `voff`. A cell that the controller's sequence turns off leaves its terminals near 0 V, and the weak pull-up takes far longer than the settle wait to lift them (see `bank-switch-sequence-ratings.md`).

## Run

`signoff sim signoff/arbona.toml stress --corner CORNER --at temp=T` for each column, and `signoff run signoff/bank.toml` (SIGNOFF PASS, `bank_q` 27.6 at ss), all on the branch `bank` at 83d62c6.
