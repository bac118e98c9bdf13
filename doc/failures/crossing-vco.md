# Oscillator at the cold slow crossing: Kvco high and a slow amplitude

## What failed

At the crossing of the slow process with −40 °C and 1.71 V the `vco` deck gives Kvco 204.7 MHz/V where the band nearest 4 GHz (band 5) crosses 4.000 GHz, against the 144.3 to 183.7 MHz/V of the row `kvco_centre`. Every other row of the deck is met there (coverage 3.549 to 4.349 GHz, overlap 106 MHz, landing error 30.4 MHz, reach 87.2 MHz, Kvco spread 5.6 %, drift 12.2 MHz), and so is every row at the other three crossings (Kvco 156.3 to 167.6 MHz/V). This confirms `find-kvco-cold-slow`, which had 203.9 MHz/V.

The same run shows the tank's amplitude settling slowly. The deck runs a point again when its amplitude still moves by more than 1.5 mV over the count, and at this crossing that happened for nearly every point:

| Crossing | Runs | `amp_step_mv` | Amplitude (V) | `bench_seconds` |
|---|---|---|---|---|
| ss, −40 °C, 1.71 V | 81 | 8.4 | 1.10 to 1.37 | 805 |
| ff, 125 °C, 1.71 V | 43 | 0.5 | 1.16 to 1.40 | 486 |
| tt, res and cap high | 45 | 2.1 | 1.08 to 1.32 | 608 |
| tt, res and cap low | 50 | 1.7 | 1.35 to 1.52 | 612 |

The first attempt at this crossing ran while the machine carried about ten loads on eight cores and reached signoff's 15-minute limit at 903 s with no figure. We ran it again with `--patience 2` on a quieter machine, and it finished in 809 s. The table holds the second run.

## Cause

Kvco is high for the reason recorded in `vco-kvco-temperature.md`. The varactor's diode-based tap biases crowd together when cold, so the sections' C-V steps overlap near the lock point. The slow amplitude matches `vco-startup-cold-slow.md`. The tail is left about 0.09 V at this crossing, the stack carries 2.06 mA instead of 2.6 to 2.9 mA at the fast and low-passive crossings, and the small-signal margin there is 1.24. The `vco` deck does not print the start-up margin, so it is confirmed here only through the amplitude's settling.

## Fix

Not applied, because the oscillator's cells are not part of the crossings. The next step for Kvco stays the one in `vco-kvco-temperature.md` (a tap reference that does not follow vdd), and the next step for the margin stays the lvt NMOS pair of `vco-startup-cold-slow.md`. Either change needs the whole `vco` bench at every corner and at both crossings of the process with temperature.

## Run

`python3 -m arbona.crossings --bench vco --crossing ss_cold --patience 2`, which runs `signoff sim build/work/crossings/arbona_crossings.toml vco --corner ss_cold` (ss models, res and cap high, −40 °C, 1.71 V). Schematics, with the bank on its extraction. The log is `build/work/crossings/vco.ss_cold/spec/vco/ss_cold/run.log`.
