# VCO bench reruns every point with the lvt core

## What failed

With the lvt NMOS pair and the doubled tail, the `vco` bench at tt and at `cold` did not finish within signoff's 45 minutes (15 minutes with patience 3, on a machine carrying about twelve ngspice runs on eight cores). The deck reruns a point from its own end state when the amplitude still moves by more than 1.5 mV over the count, and with this core nearly every point at tt moved 1.7 to 2.5 mV, so each was run twice. The tt run ended after 74 points, in the second lock-point run, and the `cold` run after 78, in the temperature runs.

The figures below were computed from the per-point measurements in the two logs, with the deck's own arithmetic, because the deck never reached its summary.

| Figure | tt | cold |
|---|---|---|
| f_low_ghz | 3.580 | 3.537 |
| f_high_ghz | 4.270 | 4.322 |
| overlap_mhz | 105.1 | 103.3 |
| landing_mhz | 25.6 | 29.3 |
| reach_mhz | 85.0 | 85.1 |
| kvco_spread_pct | 1.8 | 5.7 |
| kvco_mhz_v | not reached (174 from the tuning points at 0.77 and 0.9 V) | 199.1 |
| amp_min_v, amp_max_v | 1.184, 1.378 | 1.098, 1.354 |
| amp_step_mv | 2.4 | 11.8 |

## Cause

Not yet known. The amplitude of each point falls slowly over the count after the preset start, as if a node with a longer time constant than before were still settling. The tail's drain (node `top`) carries twice the junction capacitance of the first cut, and the lvt pair moves the tank's common mode about 70 mV lower at tt.

## Fix

Not applied. The next step is one point of the deck (band 0 at 0.4 V after the warm-up) with each of the two changes alone, to see which one slows the amplitude. If it is the tail, the first cut's tail with the lvt pair gives an estimated margin of 2.07 at the cold corner.

## Run

`signoff sim` of `signoff/arbona.toml` bench `vco` through a scratch configuration with patience 3, `--corner tt` and `--corner cold`, schematics with the bank extracted. Logs `build/signoff/vco_tt/spec/vco/tt/run.log` and `build/signoff/vco_cold/spec/vco/cold/run.log` in the `core` worktree.
