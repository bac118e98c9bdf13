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

A run then settles for 0.75 ns and counts 8 cycles. After a `vctrl` step it settles for 3 ns, after a temperature step for 10 ns, and the warm-up is 15 ns.

| Corner | Runs before / after | CPU s before / after |
|---|---|---|
| tt | 82 / 47 | 2013 / 480 |
| ff | 57 / 47 | 1293 / 510 |
| cold | 91 / 48 | 2088 / 518 |

At tt every band end moved by +0.4 to +1.4 MHz and the vmid points by +0.9 and +1.6 MHz, inside the −0.5 to +1.2 MHz that the earlier start scheme showed against 300 ns runs (`vco-bench-start-state.md`). At ff the band ends moved by −0.7 to +0.7 MHz. Kvco moved by −4.0 to +3.4 MHz/V at the three temperatures of the three corners, which is the spread of a two-point slope over 0.1 V when each point moves by a few tenths of a megahertz. At ff that was enough to change which of the three is farthest from 164 MHz/V, so `kvco_mhz_v` went from 159.9 (−40 °C) to 168.7 MHz/V (27 °C).

At `cold` the band ends moved up by 1.3 MHz (band 15) to 6.4 MHz (band 0). There the old deck's amplitude still fell by about 11 mV over every count, rerun or not, and a tank above its steady amplitude runs slow. The old deck's own 30 ns warm-up at band 0 and 0.4 V, which had settled (0.03 mV over its count), read 4126.9 MHz against 4121.2 MHz from its two short runs at the same point, and the new deck reads 4126.1 MHz there. Every row at `cold` keeps its verdict: landing error 29.8 MHz (29.3 before), reach 74.1 MHz (73.7), overlap 82.8 MHz (83.1), Kvco 169.2 MHz/V (171.0), drift 15.0 MHz (13.5).

## Runs

Before: the CI run of 7faa633, `build/signoff/arbona/spec/vco/CORNER/run.log`. After: `signoff sim signoff/arbona.toml vco --corner tt` on the `vco2` branch, schematics with the bank extracted; `ff` and `cold` are the same deck run by ngspice on the CI run's headers of those corners (`run.sp` and `cells.spice`, with signoff's settings). The tt figure is from a rerun of the deck with Sparse on the CI run's tt header (560 s with KLU); ff and cold ran with KLU, which gave the same figures. About 10 to 15 other ngspice runs shared the eight cores, so the CPU figures after are high against the CI run's.
