# Band switch settle read against a frequency that was still moving

## What failed

The `bandswitch` bench took the final frequency of each switch as the mean over the last 30 ns of its run, 270 to 300 ns after the drain/source release, and gave `settle_ns` from 0 to 16.5 ns in the CI run of 7faa633. The tank was not at its final frequency then. Each run of the bench starts steady in the band that the other run switches into, so the two runs give that band's steady frequency directly. Read from the tables of that CI run, the frequency 300 ns after the release is well below it at every corner:

| Corner | MSB on, band 1000 steady (GHz) | end of run against it (MHz) | MSB off, band 0111 steady (GHz) | end of run against it (MHz) |
|---|---|---|---|---|
| tt | 3.842 | −11.7 | 3.881 | −13.1 |
| ss | 3.838 | −14.1 | 3.880 | −16.5 |
| ff | 3.806 | −6.5 | 3.842 | −7.0 |
| cold | 3.850 | −12.6 | 3.890 | −15.7 |

## Cause

The cells that turn off keep their terminals near 0 V long after the release, because the weak off-state pull-up gives about half a microampere (doc/failures/bank-switch-sequence-ratings.md). Their junctions stay at low reverse bias, where their capacitance is high, so the tank runs below the band's steady frequency. Over the 300 ns after the release the frequency moved by only about 2 MHz, so a mean over the end of the run looked settled.

## Fix

The bench now settles each switch against the steady frequency of the band it switches into, read over the 5 ns before the first edge of the other run. A frequency that has not held within 2 MHz of it for 40 ns by the end of the run gives no `settle_ns`, so `bandswitch_settle` is unmet, and the bench prints how far off the end of each run is (`end_offset_msb_on_mhz`, `end_offset_msb_off_mhz`). The row stays open until the bank's pull-up lifts a released terminal within the settle wait, which is the same change that `bandswitch_forward` needs.

## Results

`signoff sim signoff/arbona.toml bandswitch` with the shortened bench (the run ends 64 ns after the release) gave no `settle_ns` at tt or cold. The end of each run stays below the steady frequency of its new band:

| Figure | tt | cold |
|---|---|---|
| end of run against band 1000 steady, MSB on (MHz) | −10.8 | −12.4 |
| end of run against band 0111 steady, MSB off (MHz) | −11.9 | −16.0 |
| `amp_ratio_pct` (%) | 89.6 | 86.8 |
| `peak_v` (V) | 2.522 | 2.365 |
| `forward_v` (V) | 0.722 | 0.655 |
