# divider bench: the toggle sweep voided the run at ff

## What failed

The first `f_max_tspc_ghz` sweep timed the ninth output edge with `meas ... when`. At ff the first failing frequency left the sweep stage's output without edges, the measure found nothing, and `signoff sim` voided the whole divider run, because a failed measure that later lines use counts as an error.

## Cause

A sweep that searches for the failing point must expect its last measure to find nothing, and the bench has no `may_fail` entry for it.

## Fix

The sweep now counts rising edges of the stage's clock and output with vector arithmetic over the last 20 clock cycles, which cannot fail, and checks the output swing with `max` and `min`. A point passes when the output has half the clock's edges (within one) and swings from below 20 % to above 80 % of the supply.

## Runs

`signoff sim signoff/arbona.toml divider --corner ff` with the sine tank stand-in (before the oscillator netlist existed) reported that `qfirst` and `qninth` found nothing.
