# Pump bench measured Kvco one band away from the nearest

## What failed

The `pump` bench measures Kvco in the band nearest 4.000 GHz at `vmid`, and the spur and the loop crossover take that gain. In the CI run of 7faa633 it used band 5 at all four corners, with the lock point at 1.078 V at tt and 1.418 V at ff. Its own runs put band 5 below 4 GHz everywhere (3.970 GHz at tt, 3.924 GHz at ff), so no pair of its runs straddled 4 GHz. The `vco` bench of the same run found band 4 nearest at tt, ss and cold, and band 2 at ff.

## Cause

The band walk started at band 8 and stopped after four runs (bands 8, 7, 6 and 5), whether or not two of them straddled 4 GHz, and then took the nearest of those four. Adjacent bands lie 27 to 44 MHz apart at `vmid` in this deck, not the 50 to 57 MHz of the plan, so four runs from band 8 never reached the crossing.

## Fix

The walk starts beside the crossing (band 4, band 3 at ff) and goes on until two bands straddle 4 GHz (two runs at tt). Kvco is the slope from `vmid` in the nearest band, already run by the walk, to a point 0.2 V towards 4 GHz, so the lock point lies between the two. At tt the bench now gives band 4, Kvco 173.7 MHz/V and the lock point at 0.872 V (`signoff sim signoff/arbona.toml pump --corner tt`, schematics), against 172.4 MHz/V from the `vco` bench in the CI run.
