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

## Fix

Not found. A foot that moves the whole ladder by the same amount, with the top tap following it, would keep the spacing, but it needs a reference that does not follow vdd. The case is listed as open at the crossing.

## Run

`signoff sim signoff/arbona.toml vco` at the crossing, schematic, in `build/work/osc-design/sim_vco2_xs/`. Forced-sine sweeps from the scratch deck `vsweep.sp` and the attempts from `tune.sp`, both in `build/work/osc-design/` (not kept).
