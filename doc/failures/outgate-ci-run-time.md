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

The first attempt kept one `out_en` toggle a run and four reference cycles in lock before the
reference stops (runs of 120 to 190 ns instead of 220), which was not enough, and the bench was
taken out of the sign-off run for a while (as `outgate_events`, run by `make outgate`).

The bench is back in the sign-off run as `outgate` with two changes:

- Every ngspice run of a command bench first takes one of eight machine-wide slots (a lock file
  each, `arbona/spice.py`), so the benches' own parallel runs no longer push the machine past
  its cores, and each run's 15-minute limit counts from its start.
- The runs start nearer their events. The band switch hands over in the controller's wait
  between the drain/source step and the gate step, with the analog side started from that
  drain/source word, so the run covers the gate step and the release without the 128 ns before
  them. The eight `out_en` toggles come in one run, a toggle every 4 ns, made by the bench
  wrapper on the controller's `out_en`.

## Runs

CI of 029323a (stopped) and of 48676dd (`outgate bench failed: switch: ngspice ran past 900 s`
at tt, ss and ff; `loop bench failed: settle0: ngspice ran past 900 s` at ff).

The clean-clone CI run of 6e54e5d ran the `outgate` bench at every corner with no run past its
limit, and the whole CI run took 6493 s.
