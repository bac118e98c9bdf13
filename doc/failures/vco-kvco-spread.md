# Kvco spread over the control window

## What failed

With four equal sections and gate taps at 1.5, 1.2, 0.9 and 0.6 V, the `band` bench at tt printed `kvco_spread_pct = 28.9` and `reach_mhz = 65.0` in band 8. The local slope fell from 180 MHz/V near `vmid` to 111 MHz/V between 1.1 and 1.4 V.

## Cause

A section's step sits near vctrl = tap − 0.2 V. The highest tap left no section stepping at the top of the window, while the lowest tap overlapped the 0.4 V end.

## Fix

The ladder was split into 24 units, the taps moved to 23, 18, 14 and 9 twenty-fourths of vdd, and the two end sections were made about 1.3 times the middle ones. The spread in a scratch sweep of band 8 fell to 7.8 %, and the `band` bench then printed 5.4 % in band 7. The varactor was afterwards scaled for the Kvco target without changing the taps, and the final cells print 7.9 % in band 8.

## Run

`band` bench at tt, schematic (first and second runs), and scratch sweeps `build/scratch/vco/runvar.sh`.
