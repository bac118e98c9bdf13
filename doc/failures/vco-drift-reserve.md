# Drift of a held band exceeds the 30 MHz reserve

## What failed

The plan reserves 30 MHz of varactor reach for the drift of a locked band between −40 and 125 °C. In the first cut's sign-off run the `drift` deck (band 8 held, `vctrl` at vdd/2) printed 41.0 MHz at tt, 38.8 MHz at ss and 23.3 MHz at ff, so the project row `temperature_drift` failed at tt and ss. The frequency falls as the part warms.

## Cause

We drove each block of the tank on its own with the same differential sine (1.32 V peak at 3.974 GHz, common mode 0.62 V, band word 1000, `vctrl` at 0.9 V, tt) and took its large-signal capacitance from the quadrature part of the fundamental current. Only the core moves:

| Block | −40 °C (fF) | 27 °C (fF) | 125 °C (fF) |
|---|---|---|---|
| varactor | 165.6 | 165.6 | 165.5 |
| bank, word 1000 | 365.2 | 365.3 | 365.4 |
| core (both pairs and tail) | 214.4 | 228.9 | 251.7 |
| NMOS pair alone | 118.2 | 120.1 | 122.9 |
| PMOS pair and tail alone | 98.2 | 110.7 | 130.8 |
| divider and buffer inputs | 7.2 | 7.3 | 7.5 |

The varactor is not the source. The kit's varactor model places its C-V steps with fixed parameters (`cnwvc2_vt1`, `cnwvc2_vt2`), which move with the process corner but have no temperature term, so the steps do not follow temperature at all. The source is the PMOS pair. As its threshold falls with temperature, the tail node drops from 1.43 V to 1.27 V in the running oscillator and the pair conducts over more of each cycle, which adds about 33 fF. At roughly 2.2 MHz/fF that is about 80 MHz, and the lower hot amplitude (1.34 V to 1.19 V, at about 440 MHz per volt of amplitude) gives back about half of it.

## Fix

The varactor's gate taps now follow temperature and give the capacitance back near `vmid`. The tap ladder stands on a diode-connected lvt PMOS (w=40, l=1, about 4.5 µA) whose voltage falls from 0.60 V at −40 °C to 0.31 V at 125 °C. Each tap falls in proportion to its distance from vdd, so the sections below `vmid` move most, and a hot part needs less `vctrl` for the same frequency. At the same time the varactor went to six sections (see `vco-kvco-spread.md`).

| Attempt | Change | Drift tt / ss / ff (MHz) |
|---|---|---|
| first cut | taps as fractions of vdd | 41.0 / 38.8 / 23.3 |
| 1 | diode ladder, six sections of 32, 21, 21, 21, 21, 24 units | 12.9 / 12.3 / 11.8 |
| 2 | end sections larger, middle ones smaller (36, 18, 18, 18, 18, 27) | 17.9 / 15.6 / 3.7 |
| 3 | 38, 19, 19, 19, 19, 28 units, tail 6 % stronger | 12.6 / 12.2 / 11.6 |

The design of attempt 3 is the one in `cells/`. In `signoff sim signoff/arbona.toml vco` at tt, ss and ff it prints:

| Figure | tt | ss | ff |
|---|---|---|---|
| `drift_mhz` | 5.8 | 9.4 | 19.6 |
| `reach_up_hot_mhz` | 73.5 | 69.4 | 78.9 |
| `reach_down_cold_mhz` | 87.4 | 85.9 | 88.2 |

These are from the run made after the bias cell's VCO tail sink was given long devices and a filtered gate. The run before that change printed a drift of 12.1, 11.6 and 11.8 MHz. At ff the frequency now rises with temperature (4.010 GHz at −40 °C, 4.030 GHz at 125 °C), so the taps more than make up for the core there, and the new sink gives 1.4 % more current when cold, which lowers the cold frequency through the amplitude. A part searched at one end of the range and held at the other needs at most 28.5 + 19.6 = 48 MHz of reach, which both temperature ends cover at every corner.

The taps that fall with temperature also pull the sections closer together when cold, so Kvco rises in a cold part. That is the cost of this fix, and `vco-kvco-temperature.md` follows it up.

## Run

Attempts 1 to 3 ran on copies of `benches/vco.sp` with the scratch cells, in `build/work/osc-design/` (not kept in the repository). The capacitance split used the scratch decks `ceff.sp` and `ceff_split.sp` there. The final figures are from `signoff sim signoff/arbona.toml vco --corner tt,ss,ff`, schematic.
