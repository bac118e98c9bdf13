# Settling run: fb edges fell on the solver's time grid

## What failed

The settling run at tt gave a phase error that stood still at −221 ps for nine reference cycles while `vctrl` moved by 60 mV, and then jumped between −65 and −148 ps from one cycle to the next. At ss the error never held within ±10 ps for 1 µs in a 2.6 µs run, so the 6.1 µs run followed and took 482 s.

## Cause

The behavioural divider's edge is a B source, `tanh(30 sin(...))`, whose rise takes about 40 ps. A B source sets no breakpoint, and the solver's truncation check did not hold the step back at that edge or at the kit inverters behind it. With a maximum step of 160 ps (50 steps a reference cycle) each `fb` edge rose within a single step, so its time was wherever that step ended. The PFD saw those edges too, so the loop itself, not only the measurement, was disturbed.

A small deck with the same source and inverters, its phase swept slowly against a known integral, showed the spread of the `fb` edge against its ideal time:

| Source of the edge | Spread (rms) | Largest |
|---|---|---|
| `tanh(30 sin)`, default `trtol` | 45 ps | 106 ps |
| `tanh(4 sin)`, default `trtol` | 29 ps | 51 ps |
| `tanh(30 sin)` through 1 kohm and 20 fF, default `trtol` | 35 ps | 67 ps |
| `tanh(30 sin)`, `trtol=1` | 2.5 ps | 8.9 ps |
| `tanh(30 sin)` through 1 kohm and 20 fF, `trtol=1` | 0.2 ps | 0.7 ps |

## Fix

The behavioural edge now passes through 1 kohm and 20 fF before the kit inverters, and the settling deck runs with `trtol=1`. The capacitor gives the truncation check something to see at every edge, and the tighter `trtol` makes it act, so the solver takes steps of about 20 ps across each `fb` edge. The run takes about twice as many time points as before. The first settling run is now 3.0 µs long, because a loop that settles within about 2 µs then needs no second run.

## Runs

`build/work/loop/fbtest/` (the table above, tt) and `build/work/loop/prof/f300.sp` against `f300t.sp` (the first 300 ns of the tt settling run, 4228 against 8987 time points). The failing runs are the loop bench at tt and ss (`signoff sim signoff/arbona.toml loop --corner tt`, and `--corner ss`) before the fix.
