# VCO bench holds the off-cell terminals at the first bank's level

## What failed

The `vco` deck starts each run with the off-cell terminals offset so that their mean lands at vdd − 0.125 V (1.675 V at tt). That is where the first bank's weak pull-ups, whose source was vdd, let the terminals settle. The bank has since taken its off-state bias from `voff`, a divider at vdd/2, and an off terminal now settles within about 15 mV of it (`bank-off-state-bias.md`). In the `stress` deck, which starts the terminals near `voff`, the mean of `dp3` in band 0 stays between 0.71 and 0.81 V over 60 ns (tt, −40 °C, scratch runs of the deck with a 60 ns run at vdd − 0.4 V).

In the `vco` deck the weak pull-ups therefore pull every off terminal down during each run, and the next run's offset puts it back. This is the likely reason that the amplitude still rises by 0.2 to 1 mV over each count at tt, and the band curves are measured with the off cells' switch junctions at 1.675 V instead of about 0.9 V.

## Cause

The target `doff` in `benches/vco.sp` was not changed when the bank's off-state bias moved to `voff`.

## Fix

`doff` in `benches/vco.sp` is now vdd/2, the level of `voff`, and each off terminal starts 25 mV above (p side) or below (n side) it, as the old start sat beside the old target. One run of `signoff sim signoff/arbona.toml vco` at each corner on the merged commit f92db45 with this deck (bank extracted, idle machine, one corner a core) gave 47 runs at every corner, so no run was repeated because its amplitude moved over the count, and every row stayed met:

| Figure | tt | ss | ff | cold | Limit |
|---|---|---|---|---|---|
| `coverage_low` (GHz) | 3.5626 | 3.5253 | 3.5607 | 3.5365 | ≤ 3.9 |
| `coverage_high` (GHz) | 4.2305 | 4.2671 | 4.1517 | 4.2863 | ≥ 4.1 |
| `band_overlap` (MHz) | 103.1 | 84.3 | 115.6 | 82.8 | ≥ 1 |
| `landing_error` (MHz) | 26.96 | 29.49 | 24.41 | 29.87 | ≤ 36 |
| `tuning_reach` (MHz) | 82.5 | 73.7 | 87.3 | 73.3 | ≥ 66 |
| `kvco_spread` (%) | 2.65 | 6.54 | 5.80 | 7.00 | ≤ 12 |
| `temperature_drift` (MHz) | 6.59 | 12.17 | 7.88 | 15.48 | ≤ 30 |
| `kvco_centre` (MHz/V) | 173.7 | 172.5 | 169.4 | 172.5 | 144.3 to 183.7 |
| amplitude, smallest to largest (V) | 1.169 to 1.358 | 0.949 to 1.242 | 1.323 to 1.513 | 1.082 to 1.321 | plan 1.0 to 1.6 |
| CPU seconds | 148 | 160 | 139 | 152 | |

Against the CI run of 7faa633 (old target), the worst figures moved from 4.161 to 4.152 GHz (`coverage_high`, ff), 29.3 to 29.9 MHz (`landing_error`, cold), 73.7 to 73.3 MHz (`tuning_reach`, cold) and 83.1 to 82.8 MHz (`band_overlap`, cold).
