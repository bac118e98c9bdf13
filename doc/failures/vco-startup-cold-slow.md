# Start-up margin of a cold slow part

## What failed

The small-signal start-up margin (core negative conductance over tank conductance at the tank's resonance, band 15 at 0.4 V) is 1.24 at the crossing of the slow process with −40 °C and 1.71 V, against 2.5 required at the corners. The first cut's core and varactor give 1.28 there, so this is not new. The oscillator still starts and runs there: the `vco` deck at that crossing prints amplitudes of 1.12 to 1.39 V.

| Case | Margin |
|---|---|
| tt, band 15, 0.4 V | 3.61 |
| ss, band 15, 0.4 V | 2.64 |
| ss, band 15, 1.31 V | 2.81 |
| ss, band 0, 0.4 V | 3.72 |
| ff, band 15, 0.4 V | 5.50 |
| ff, 125 °C, 1.71 V, band 15, 0.4 V | 3.53 |
| ss, −40 °C, 1.71 V, band 15, 0.4 V | 1.24 |

## Cause

At rest the two pairs and the tail share 1.71 V. A cold slow NMOS needs 0.73 V of gate drive and the PMOS 0.89 V, which leaves the tail 0.09 V. The tail is deep in triode and the stack carries only 1.15 mA instead of about 2.5 mA, so the pairs have little gm until the swing builds.

## Fix

The NMOS pair is now `nfet_01v8_lvt` at the same 96 µm, and the tail mirror is twice as wide at the same 1:26.5 ratio (32 µm diode, 848 µm tail). At rest the tail is in triode at every corner (26 mV across it at the cold corner, 0.27 V at ff), so its width sets the start-up current where headroom is short. The lvt pair lowers the tank's common mode by about 45 mV at the cold corner, and the stack at rest carries 0.79 mA there instead of 0.48 mA. The core's differential capacitance moves by less than 3 fF at every corner.

| Core | Rest current at cold (mA) | Core conductance at cold (mS) | Margin at cold, band 15 |
|---|---|---|---|
| First cut | 0.48 | −3.61 | 1.26 |
| lvt NMOS pair | 0.73 | −5.94 | 2.07 (estimated) |
| lvt NMOS pair, tail twice as wide | 0.79 | −6.38 | 2.22 |

We left the PMOS pair at 150 µm. A pair half as wide again raised the core conductance at the cold corner to only −4.92 mS and added 110 fF across the tank, which the bank cannot take back.

The `startup` bench with the present core, band 15 being the lowest-margin band at every point:

| Corner | Temperature | Margin | start_ns | bench_seconds | cpu_seconds |
|---|---|---|---|---|---|
| tt | −40 °C | 4.83 | 1.70 | 313 | 222 |
| tt | 125 °C | 3.73 | 2.50 | 282 | 206 |
| ss | −40 °C (`cold`) | 2.22 | 4.24 | 306 | 219 |
| ss | 125 °C | 3.02 | 2.84 | 306 | 223 |
| ff | −40 °C | 6.54 | 1.67 | 291 | 238 |
| ff | 125 °C | 4.42 | 2.18 | 286 | 228 |

## Run

Core conductance and rest current from a scratch deck of the core and the bias alone, variants side by side, at tt, ss and ff at both temperature ends and at `cold` (not kept). Margins from the `startup` bench's small-signal part, band 15 at `vmid`, run as a scratch copy at `cold`: 1.257 with the first cut's core, 2.219 with the present one. The table comes from `signoff sim signoff/arbona.toml startup` at each corner and temperature (`--corner cold --at temp=-40` for the cold row), schematics with the bank extracted.
