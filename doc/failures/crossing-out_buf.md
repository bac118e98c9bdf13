# Output buffer stops at the cold slow crossing

## What failed

At the crossing of the slow process with −40 °C and 1.71 V the `outbuf` deck prints no figure. The deck's first pass looks for nine rising edges of `bclk` between 9 and 12 ns to find the band. It finds the first at 9.19 ns and not the ninth, so `bclk` makes fewer than the eight periods that a 4 GHz clock gives there. The band it derives from the period is then empty, `alterparam band=` is an ngspice error, and signoff voids the run. `duty_buf_pct`, `duty_pct`, `rise_ps`, `fall_ps` and `min_pulse_pct` are therefore missing at this crossing. At the other three crossings every figure is met (duty cycle 50.0 to 53.7 %, edges 22 to 29 ps, narrowest pulse 46.2 to 48.9 %).

This confirms the pending find `find-outpath-cold-slow`.

## Cause

The cause is the one recorded in `outgate-slow-output.md`. At a cold slow part the self-biased slicer of `out_buf` gets about 0.5 V of tank swing and has too little gain to cross its threshold, so `bclk` sticks at one rail. The crossings add no new cause.

## Fix

Not applied here, because `cells/out_buf.spice` belongs to the output path's owner. The deck also hides the symptom behind an ngspice error. It could print `duty_buf_pct = 0` (or a count of `bclk` edges) when its first pass finds fewer than nine edges, so the table would show a measured miss instead of a voided run.

## Run

`python3 -m arbona.crossings`, bench `outbuf`, crossing `ss_cold`, which runs `signoff sim build/work/crossings/arbona_crossings.toml outbuf --corner ss_cold` (ss models, res and cap high, −40 °C, 1.71 V). Schematics, with the bank on its extraction. An earlier run of the same crossing as `signoff/arbona.toml --corner ss --at temp=-40 --at vdd=1.71` stopped in the same way. The log is `build/work/crossings/outbuf.ss_cold/spec/outbuf/ss_cold/run.log`.
