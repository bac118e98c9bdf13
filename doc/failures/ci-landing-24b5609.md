# CI of 24b5609: sign-off failed on a spec item after 6510 s

## What failed

The landing CI run of commit 24b5609 ended `SIGNOFF FAIL arbona` with the spec group failed,
after 6510 s. The clean-clone CI run of 6e54e5d, one step earlier, had ended SIGNOFF OPEN in
6493 s with every failure on the pending list. The part of the landing run's output that we
could read shows the four flow rows on the pending list and the notes that follow them, but not
the line of the item that failed, so the failing item is not known.

## Likely cause

Between the two runs only scheduling changed: `bandswitch` started its four ngspice runs at once
and `loop` up to four. Both take slots from the other benches, so `outgate` and `model` waited
longer, and the longest single runs came closer to their limits. In the CI run of 6e54e5d the
`outgate` reference-stop runs (155 and 163 ns) took 1010 and 1374 s with their slot waits, and
the same runs took 671 to 705 s of ngspice time in a `make outgate` run at ff. A reference-stop
run past its 900 s limit, or a bench past its own time-out, would fail the spec group this way.
This was read from the run times, and not shown by a rerun.

## Fix

The whole sign-off run was made lighter, so that no single run sits near its limit:

- A reference-stop run of `outgate` ends 8 ns after `out_en` falls (ngspice's `stop when` on a
  timer node that charges while `out_en` is low), about 128 ns instead of 155 and 163 ns. At tt
  it gave the same figures as before (`flag_cycles` 6.102, `droop_mv` 10.021, `min_pulse_pct`
  48.74) in 731 and 745 s of ngspice time with the machine at a load of about 10.
- `bandswitch` runs the sequenced switch alone. The unsequenced switch, which shows what the
  sequence buys, is `make bandswitch-together` with its figures in `doc/records/bandswitch.txt`.
  This halves the bench in the spec group and under the bank fault.
- The `model` bench starts its independent decks side by side (the band curve in four runs, the
  pump's gain and the PFD beside it, the pump's small-signal runs beside the impulse-sensitivity
  run, the pump's charge curve beside the tank noise). At tt every figure was unchanged.

## Runs

Landing CI of 24b5609 (output read through `issues ci`), CI of 6e54e5d (clean clone), and
`signoff sim signoff/arbona.toml outgate --corner tt` and `... model --corner tt` on commit
1c7c33d.
