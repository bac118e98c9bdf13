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

In the CI run of 7faa633 the deck finished, but it still ran 57 to 91 analyses a corner and took 1293 to 2088 CPU seconds (2013 at tt, 82 runs).

## Cause

Each run started only the tank, `vctrl` and the off-cell terminals from the run before. Every other node started at its DC value with the tank forced, and several of them are far from their value in the swing and slow to get there:

- The tail node `top` sits near 1.54 V at DC and near 1.40 V in the swing at tt. Its charge feeds the core for the first few nanoseconds, so the amplitude overshoots by about 15 mV and falls back over 5 to 10 ns. This is the drift that triggered the reruns.
- The differential preset set the coil current at the scaled amplitude of the run before, but not at the instant of its peak, so the start swing was 2 to 3 % off.
- `vctrl` has a swing of about 50 mV at the tank's frequency through the varactor wells. Starting it at its mean put the mean 30 mV off in a run where the varactor gates were also preset.

A rerun started again from the same kind of state, so it drifted the same way.

## Fix

Each run now starts at the instant of the coil current's peak, found in the last cycle of the run before (the coil's own voltage crossing zero). The tank, `top` and `ibp` start at the values they had there. `vctrl`, the varactor gates and taps and the output buffer's input are biased through resistors, so their mean settles at the DC level, and they start there plus the swing they had at that instant. The off-cell terminals keep their earlier offset correction. The start swing is scaled by the coil current (amplitude over frequency) that the band curves measured so far give for the next point.

A run then settles for 0.75 ns and counts 8 cycles. After a `vctrl` step it settles for 3 ns, after a temperature step for 10 ns, and the warm-up is 15 ns. The deck uses KLU, which gives the same figures as Sparse 1.3 to seven digits and takes about 16 % less CPU.

| Corner | Runs before / after | CPU s before / after |
|---|---|---|
| tt | 82 / 47 | 2013 / 560 |

At tt every band end moved by +0.4 to +1.4 MHz and the vmid points by +0.9 and +1.6 MHz, inside the −0.5 to +1.2 MHz that the earlier start scheme showed against 300 ns runs (`vco-bench-start-state.md`). Kvco moved by +0.05 MHz/V at 27 °C, −3.7 at −40 °C and +2.0 at 125 °C, which is the spread of a two-point slope over 0.1 V when each point moves by a few tenths of a megahertz.

## Runs

Before: the CI run of 7faa633, `build/signoff/arbona/spec/vco/tt/run.log`. After: `signoff sim signoff/arbona.toml vco --corner tt` on the `vco2` branch, schematics with the bank extracted, with about 15 other ngspice runs on the eight cores, so the CPU figures after are high against the CI run's.
