# On switch gate to terminal just over the rating at ff

## What failed

After the core, varactor and bank mends were merged, the `stress` deck at ff gave `peak_v` of 1.955 V at −40 °C and 1.957 V at 125 °C against the 1.95 V of `device_voltage` (`signoff sim signoff/arbona.toml stress --corner ff`, schematics with the bank extracted, commit a8d093c). The bank branch alone had given 1.938 and 1.927 V there. Every other figure of the deck was met: `forward_v` 0.080 V and `varactor_v` 1.826 V.

## Cause

The worst device is an on switch in band 15. Its gate stands at vdd (1.89 V) while its terminals, held at ground only by the weak on-state pull-downs, follow the tank's common-mode swing through the MIMs and dip 66 to 80 mV below ground. The figure barely moves with temperature although the amplitude falls from 1.40 to 1.24 V, so it is the common-mode part of the swing and not the differential amplitude that sets it. The low-threshold NMOS pair of the mended core moves the tank's common mode and its second harmonic, which raised the dip by about 20 mV.

## Fix

The weak pull-downs of every cell now return to `von`, about 90 mV, instead of ground, so an on cell's terminals sit that far above ground and the common-mode dip stays above it. `von` is a third tap of the bias divider: the lower resistor was split into `xrvb` (voff to von) and `xrvl` (von to vss), and `voff` stays at vdd/2. Two things set the values.

- The level costs on-resistance. With the switch terminals at 0.094 V, `bank_q` at ss fell from 27.6 to 25.6 (a scratch copy of the bank's own `bank_ac` run, with `xrvl` shorted for the reference), which is about 7 % for 0.1 V. `von` is therefore 0.048 vdd (81 mV at ss, 90 mV at ff), and `bank_q` is 25.9 at ss.
- The stress deck starts an on cell's terminals at 0 V, and its operating point pulls `von` down through eight pull-downs in parallel. With the first divider (7 µA, `von` about 10 kΩ) the terminals were still rising in the judged span, and ff at 125 °C read 1.9495 V. The divider now takes 28 µA, which puts `von` at 2.6 kΩ, and `xrvl` is the 0.69 µm wide resistor of the same kind (l = 1.1 µm), because a 0.35 µm resistor only 0.5 µm long breaks the poly width rule.

## Results

`peak_v` of the stress deck (V), against 1.95 V:

| Run | ff −40 °C | ff 125 °C |
|---|---|---|
| CI run of 7faa633 (on terminals at ground) | 1.955 | 1.957 |
| `von` 90 mV from the 7 µA divider | 1.941 | 1.9495 |
| `von` 90 mV from the 28 µA divider | 1.924 | 1.938 |
| same, terminals started at `von` (scratch copy of the deck) | | 1.902 |

`forward_v` is 0.053 and 0.057 V and `varactor_v` 1.826 and 1.763 V. The last row shows the steady figure: the deck's own figure still carries part of the terminals' rise from 0 V, and starting the on cells' terminals at `von` in `benches/stress.sp` would read the steady state. Band 0 is unchanged (1.548 V at ff −40 °C). The bank's capacitance moved by at most 0.2 fF at tt (`c_code0` 234.10, `c_code8` 366.14, `c_code15` 479.24 fF).

## Run

`signoff sim signoff/arbona.toml stress --corner ff --at temp=-40` and `--at temp=125` (bank extracted, cpu_seconds about 200 each), and `signoff run signoff/bank.toml` (SIGNOFF PASS, `bank_q` 25.86 at ss), on the branch `bankmend2` at 74640e9. The first divider's figures are from a01b25f. The scratch rows are copies of the CI run's decks in `/work/scratch/bankmend2`.

## The deck's start

`benches/stress.sp` now starts an on cell's terminals at `von` (0.048 vdd), where the bank holds them, instead of at 0 V. `signoff sim signoff/arbona.toml stress` at each corner on commit 9961b7d with that deck (bank extracted, idle machine, about 38 CPU seconds a run) gave:

| Figure (V) | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C | Limit |
|---|---|---|---|---|---|---|---|
| `peak_v` | 1.816 | 1.807 | 1.720 | 1.714 | 1.912 | 1.902 | ≤ 1.95 |

| `forward_v` | 0.044 | 0.039 | 0.036 | 0.024 | 0.053 | 0.054 | ≤ 0.3 |
| `varactor_v` | 1.733 | 1.676 | 1.639 | 1.598 | 1.826 | 1.763 | ≤ 2.0 |

At ff 125 °C `peak_v` fell from 1.938 V (terminals started at 0 V) to 1.902 V, the figure of the scratch copy above.
