# Kvco spread over the control window

## What failed

With four equal sections and gate taps at 1.5, 1.2, 0.9 and 0.6 V, the `band` bench at tt printed `kvco_spread_pct = 28.9` and `reach_mhz = 65.0` in band 8. The local slope fell from 180 MHz/V near `vmid` to 111 MHz/V between 1.1 and 1.4 V. After the first fix below, tt held 9.0 %, but the first cut's sign-off run at ss printed a spread of 20.7 % and a reach of 64 MHz, and the band deck at the crossing (ss, −40 °C, 1.71 V) printed 18.8 % and 62.8 MHz.

## Cause

A section's step sits near vctrl = tap − 0.2 V. The highest tap left no section stepping at the top of the window, while the lowest tap overlapped the 0.4 V end.

At ss the kit raises `cnwvc2_vt1` and `cnwvc2_vt2` by 0.074 V, so every step moves 0.074 V lower in `vctrl`, and the upper taps also drop with the 1.71 V supply. The highest step then sat at the top of a window that ends at 1.31 V, and the last 0.25 V of the window had a slope of 122 MHz/V against 160 to 168 MHz/V below it. The swing is also smallest at ss, so each step is sharper and the ripple between steps deeper. At ff the steps move 0.074 V the other way.

## Fix

First fix: the ladder was split into 24 units, the taps moved to 23, 18, 14 and 9 twenty-fourths of vdd, and the two end sections were made about 1.3 times the middle ones. The spread at tt fell to 9.0 %.

Second fix: six sections with taps evenly spaced from the ladder's foot (about 0.48 V) to vdd, a C-V step every 0.25 V from about 0.3 to 1.6 V. The window then lies inside the run of steps at every corner, whichever way the process moves them. The end sections are larger (38 and 28 units against 19) because each has a neighbour on one side only. The section sizes were set against Kvco at the lock point, which must stay within 144.3 to 183.7 MHz/V.

| Attempt | Sections (units) | Spread tt / ss / ff (%) | Reach at ss (MHz) | Kvco at lock tt / ss / ff (MHz/V) |
|---|---|---|---|---|
| 1 | 32, 21, 21, 21, 21, 24 | 4.1 / 5.8 / 14.3 | 73.2 | 183.0 / 171.2 / 178.2 |
| 2 | 36, 18, 18, 18, 18, 27 | 6.0 / 3.4 / 8.9 | 66.6 | 162.0 / 149.8 / 160.2 |
| 3 | 38, 19, 19, 19, 19, 28 | 5.4 / 3.3 / 9.2 | 69.8 | 170.8 / 157.5 / 173.2 |

Attempt 3 is in `cells/`. `signoff sim signoff/arbona.toml vco` prints:

| Figure | tt | ss | ff | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| `kvco_spread_pct` | 2.4 | 3.5 | 8.9 | 5.2 | 6.1 |
| `reach_mhz` | 84.0 | 70.8 | 89.1 | 88.0 | 71.6 |
| `kvco_mhz_v` | 168.9 | 156.5 | 172.6 | 203.9 | 155.9 |

Kvco at the lock point of a cold slow part is too high, see `vco-kvco-temperature.md`.

## Run

`band` bench at tt, schematic (first fix). Attempts 1 to 3 on copies of `benches/vco.sp` with the scratch cells in `build/work/osc-design/` (not kept), and the final figures from `signoff sim signoff/arbona.toml vco --corner tt,ss,ff`, schematic.
