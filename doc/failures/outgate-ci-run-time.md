# Outgate bench: runs past 15 minutes under the sign-off run's load

## What failed

The clean-clone CI run of commit 48676dd ran the `outgate` bench at tt, ss and ff beside the
other benches. At every corner the band-switch run (about 180 ns of circuit time) passed the
bench's 900 s limit for one ngspice run, and the bench failed. The `loop` bench's settling run
at ff passed its own 900 s limit in the same run. The CI run of 029323a, stopped by hand after
30 minutes, showed the same load: 17 to 19 ngspice processes on 8 cores, with a 40 ns pre-run
taking 400 s at ff instead of about 90 s.

## Cause

`signoff run` starts eight bench runs at once and gives each one core, but the `outgate` bench
keeps three ngspice runs going, and `loop` and `bandswitch` two each. With all three corners of
those three benches running together the machine carries more than twice its cores, and a
180 ns transistor run of the whole loop then takes about 18 minutes.

## Fix

Partial. The bench now keeps one `out_en` toggle a run and four reference cycles in lock before
the reference stops (runs of 120 to 190 ns instead of 220), which was not enough. The bench is
taken out of the sign-off run and renamed `outgate_events`, so no row reads it. `make outgate`
runs it one corner after another and appends its figures to `doc/records/outgate.txt`, and the
three `outgate` rows stand on the pending list. Putting it back needs shorter runs (the band
switch waits 128 ns between the drain/source and the gate step) or fewer processes beside it.

## Runs

CI of 029323a (stopped) and of 48676dd (`outgate bench failed: switch: ngspice ran past 900 s`
at tt, ss and ff; `loop bench failed: settle0: ngspice ran past 900 s` at ff).
