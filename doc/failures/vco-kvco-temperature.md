# Kvco of a cold slow part

## What failed

At the crossing of the slow process with −40 °C and 1.71 V, `signoff sim signoff/arbona.toml vco --corner ss --at temp=-40 --at vdd=1.71` printed `kvco_mhz_v = 203.9` at the lock point (0.78 V in band 7), above the 183.7 MHz/V that the loop filter allows (205.6 before the bias cell's tail sink changed). Every other row holds there (spread 5.2 %, reach 88.0 MHz, landing error 27.9 MHz, drift 10.3 MHz). At the ss corner itself (125 °C) the same design gives 156.5 MHz/V, so Kvco of a slow part moves by 1.30:1 over temperature, more than the 1.27:1 that 144.3 to 183.7 MHz/V spans.

## Cause

Most of it comes with the drift fix. The taps stand on a diode whose voltage falls from 0.60 V at −40 °C to 0.31 V at 125 °C, while the top section stays on vdd. The spacing of the C-V steps is (vdd − foot)/5, which is about 20 % smaller at −40 °C than at 125 °C, and Kvco rises as the steps crowd together. The varactor alone under a forced 1.25 V sine at ss shows it, with a slope at `vmid` of 196, 173 and 149 MHz/V at −40, 27 and 125 °C. A smaller part comes from the kit model's depletion term (`cmin_slope`), which has a temperature coefficient and adds slope in a cold part where a section's gate swings below −0.8 V against its well.

## Attempts

| Attempt | Change | Kvco at `vmid`, ss, −40 °C, 1.71 V (MHz/V) | Drift at tt (MHz) |
|---|---|---|---|
| 1 | the present cells | 206.4 | 17.7 |
| 2 | ladder foot on an NMOS diode (w=80, l=1) that falls 0.14 V over the range instead of 0.29 V | 191.9 | 28.5 |
| 3 | lvt NMOS pair in the core, to take the starved tail out of the cold case | 203.7 | 17.8 |

These three came from the scratch tuning deck (`tune.sp`, seven points in band 7), which reads a few MHz/V and a few MHz above the `vco` bench, so they compare the attempts with each other only. A weaker foot lowers the cold Kvco by only 7 % and takes the drift close to its 30 MHz limit, and the core change leaves both where they were. Scaling the sections cannot help, because the ss corner at 125 °C (156.5 MHz/V) is already within 9 % of the lower limit.

Attempt 4 separates the two jobs that the diode foot did at once. The six tuning sections stand on taps that are fixed fractions of vdd, from a string of `res_xhigh_po` segments (0.187 vdd for the lowest tap, then a step of 0.147 vdd, 0.92 vdd for the highest), so the spacing of the C-V steps follows neither temperature nor the resistor corner. Because `vmid` and the window's upper end follow vdd as well, the steps keep their place in the window at 1.71 and 1.89 V. The drift fix moves to a seventh section of 14 units a side that `vctrl` does not reach: its wells sit on the middle tap and its gates on two stacked diode-connected lvt PMOS fed from vdd through 180 kΩ, which fall 2.9 mV/K (1.15 V at −40 °C, 0.67 V at 125 °C). Its capacitance falls as the part warms and gives back what the core's PMOS pair gains, without adding slope. The end sections were resized for the new tap positions (32 and 34 units, middle sections 19). No section is tied to vdd any more, so the highest gate bias is 1.74 V at 1.89 V, against 1.89 V before.

The `vco` bench now also finds the lock point of the held band at −40 and 125 °C (from the band's frequency at `vmid` at that temperature and the Kvco at the corner's own temperature), measures Kvco there with two points 0.1 V apart, and prints as `kvco_mhz_v` whichever of the three is farthest from 164 MHz/V. The three are also printed as `kvco_own_mhz_v`, `kvco_cold_mhz_v` and `kvco_hot_mhz_v`.

| Run (attempt 4) | Kvco own / −40 °C / 125 °C (MHz/V) | `drift_mhz` | `reach_mhz` | reach up at 125 °C / down at −40 °C (MHz) | `landing_mhz` | `kvco_spread_pct` | `bench_seconds` / `cpu_seconds` |
|---|---|---|---|---|---|---|---|
| cold (ss, −40 °C, 1.71 V) | 171.5 / 172.5 / 172.1 | 20.6 | 73.5 | 71.0 / 77.1 | 29.6 | 7.1 | 2648 / 1964 |
| ff, 125 °C, 1.89 V | 166.5 / 168.1 / 167.4 | 12.9 | 89.2 | 93.6 / 82.5 | 22.0 | 5.7 | 1661 / 1208 |
| tt, −40 °C, 1.71 V | 178.6 / 178.3 / 182.4 | 20.9 | 78.3 | 78.2 / 79.5 | 25.7 | 4.4 | 3124 / 2207 |

Every tap of attempt 4 has the same spacing at −40 and 125 °C, so Kvco moves by at most 2.3 % over temperature at a given corner (it moved 1.30:1 before). Between the corners it still moves with vdd, because the spacing is a fraction of vdd. The cold run also gives the ss corner's own conditions at its 125 °C end (172.1 MHz/V, upward reach 71.0 MHz against the run's landing error plus drift of 50.2 MHz), and the ff run gives the ff corner's at its −40 °C end (168.1 MHz/V). The smallest margin is at tt, 125 °C, 1.71 V (182.4 MHz/V, 0.7 % under the limit), where the hot part locks 0.11 V higher than at −40 °C, on a steeper part of the C-V curve of the typical process. The full bench did not run at tt, ss and ff in this round. A scratch deck with the bench's run loop at tt, 27 °C, 1.8 V (band 4, `vmid` and two lock points at each temperature) gave 167.2, 165.7 and 167.8 MHz/V at 27, −40 and 125 °C, and the band at `vmid` moved from 4013.0 to 3997.2 MHz between −40 and 125 °C.

## Fix

Attempt 4 is in `cells/varactor.spice`. With it the `model` bench at cold (`signoff sim signoff/arbona.toml model --corner cold`, through the same scratch configuration) found Kvco 174.6 MHz/V at 0.764 V in band 5 and printed a bandwidth of 2.072 MHz, a phase margin of 65.1°, 0.744 ps of jitter and a lock time of 24.5 µs (3010 s, 2243 CPU seconds). A scratch transient at ff, −40 °C, 1.89 V (30 ns, steady swing) put the highest gate-to-well voltage at 1.85 V, on the top section in band 0 with `vctrl` at 0.4 V, and the lowest at −1.75 V, on the bottom section in band 15 with `vctrl` at 1.49 V, against the kit's 2.0 V. The taps follow vdd by design. In lock a supply change of 10 mV moves the taps near the lock point by about 5.5 mV, which is worth about 1 MHz at 172 MHz/V, well inside the 30 MHz drift budget.

## Run

The first three attempts: `signoff sim signoff/arbona.toml vco` at the crossing, schematic, in `build/work/osc-design/sim_vco2_xs/`. Forced-sine sweeps from the scratch deck `vsweep.sp` and the attempts from `tune.sp`, both in `build/work/osc-design/` (not kept).

Attempt 4: `signoff sim signoff/arbona.toml vco --corner cold` and `--corner ff --at temp=125 --at vdd=1.89` and `--corner tt --at temp=-40 --at vdd=1.71`, schematic with the bank on its extraction, through a scratch configuration that includes `signoff/arbona.toml` and sets `patience = 4`, because on the shared machine the bench took 1661 to 3124 s against its 15 minutes. The tt figures come from the scratch deck `tt_a1.sp` in `/work/scratch/varactor/tune/` (not kept).
