# Loop model corrected a large phase step too fast

The loop bench compares the event-driven model with two transistor runs, and at ff the gap
reached 21.3 % of the step (limit 20 %). In the settling run the model had brought the 1 ns
step down to 107 ps at 95 ns while the transistors were still at 321 ps. In the ten-cycle run
the model ended at 11.6 ps and the transistors at 18.9 ps (50 ps offset, free-running drift
taken off). The model was faster at tt and ss as well.

## Cause

The model drove the filter with one pump current, the small-signal slope of the charge per
cycle at the zero-charge point (324 uA at ff). That slope only holds within a few tens of
picoseconds of lock. We ran the pump deck's charge curve out to 1.2 ns at ff, with the output
held at vmid and at the settling run's vctrl:

| Offset (ps) | Charge at vmid (fC) | Charge at 1.031 V (fC) |
|---|---|---|
| -1000 | -245.6 | -246.7 |
| -300 | -77.2 | -78.5 |
| -30 | -10.4 | -11.7 |
| 0 | -1.0 | -2.1 |
| 30 | 8.8 | 7.8 |
| 100 | 29.5 | 28.5 |
| 300 | 80.8 | 80.0 |
| 1000 | 255.9 | 255.2 |

Beyond about 100 ps the charge grows by only 250 uA, so a 1 ns step gets about 23 % less
charge per cycle than the single current gives. The curve also crosses zero charge 6.5 ps
late at 1.031 V, and that offset grows with vctrl. A 50 ps run feels it, and the single
current had no offset at all.

## Fix

`LoopParams` takes an optional `charge` table (offset, charge per cycle). While one side of the
PFD is on alone the model delivers the table's slope at the time since the pulse began, and
during the reset overlap the table's charge at zero offset, so every cycle carries exactly the
table's charge for its offset. Without the table the model is unchanged. When the model carries
a table, `compare.step_error` leaves the measured static error in, because the model now has
its own.

The loop bench runs the charge table with `pump.charge_curves` at two output levels, the
settling run's vctrl and the next pre-run's vctrl. The run goes on the first pre-run's side of
the bench, which was idle while the settling run finished. Each comparison takes the table
interpolated to its own run's vctrl. The model bench's lock run takes a table at its lock
point.

## Runs

We first recomputed the model from the saved ff loop bench run (`model_error_pct` 21.34), and
the tables brought the settling run's gap from 21.3 % to 10.0 % and the ten-cycle run's from
14.7 % to 3.6 %. The loop bench then gave these figures on the schematic:

| Corner | Settling run (%) | Ten-cycle run (%) | Before (%) | Bench time (s) |
|---|---|---|---|---|
| tt | 6.91 | 2.75 | 17.13 | 618 |
| ss | 8.84 | 8.96 | 14.77 | 620 |
| ff | 10.02 | 3.45 | 21.34 | 715 |

The charge run takes about two minutes beside the settling run and adds nothing to the loop
bench's time. In the model bench it runs in series and takes 40 to 70 s. The lock run then
gave 23.19 us at tt, 23.38 us at ss and 24.71 us at ff.
