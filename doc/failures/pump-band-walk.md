# Pump bench measured Kvco one band away from the nearest

## What failed

The `pump` bench measures Kvco in the band nearest 4.000 GHz at `vmid`, and the spur and the loop crossover take that gain. In the CI run of 7faa633 it used band 5 at all four corners, with the lock point at 1.078 V at tt and 1.418 V at ff. Its own runs put band 5 below 4 GHz everywhere (3.970 GHz at tt, 3.924 GHz at ff), so no pair of its runs straddled 4 GHz. The `vco` bench of the same run found band 4 nearest at tt, ss and cold, and band 2 at ff.

## Cause

The band walk started at band 8 and stopped after four runs (bands 8, 7, 6 and 5), whether or not two of them straddled 4 GHz, and then took the nearest of those four. Adjacent bands lie 27 to 44 MHz apart at `vmid` in this deck, not the 50 to 57 MHz of the plan, so four runs from band 8 never reached the crossing.

## Fix

The walk starts beside the crossing (band 4, band 3 at ff) and goes on until two bands straddle 4 GHz. Kvco is the slope from `vmid` in the nearest band, already run by the walk, to a point 0.2 V towards 4 GHz, so the lock point lies between the two. Each corner then takes two band runs and one Kvco run (`signoff sim signoff/arbona.toml pump --corner X --samples 0`, schematics):

| Corner | Band | Kvco (MHz/V) | Lock point (V) | Kvco before (band 5) |
|---|---|---|---|---|
| tt | 4 | 173.7 | 0.872 | 166.3 |
| ss | 4 | 176.3 | 0.735 | 157.4 |
| ff | 3 | 177.1 | 1.019 | 143.5 |
| cold | 5 | 159.6 | 0.933 | 162.0 |

The `vco` bench of the CI run gave 172.4 MHz/V at tt. Its deck loads the tank differently (band 4 reads about 18 MHz lower there than here at tt), so the nearest band of the two benches need not agree, as at cold and ff. At cold the band is unchanged, and the 1.5 % step in Kvco comes from the span, which now starts at `vmid` rather than being centred on the lock point.
