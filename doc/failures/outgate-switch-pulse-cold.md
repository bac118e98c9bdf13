# Narrow output pulse at the MSB gate edge at the cold corner

## What failed

In the clean-clone CI run of commit 13d95e6 the `outgate` bench gave `min_pulse_pct` 39.72 % at `cold`, against the 40 % of `output_pulse`. The other corners gave 49.28 % (tt), 46.43 % (ss) and 47.79 % (ff), and the CI run of 7faa633 had given 43.40 % at `cold`.

The narrow pulse is in the `switch` run, where the loop sits in band 4 (0100) and the controller switches to 1000 with the output gate held open. `clk_out` keeps its duty within 49 to 51 % of the 250 ps period up to 40.7 ns. At the gate edge of the MSB the tank's period steps from 250 to about 260 ps, and within two periods `clk_out` gives a 61.3 % low time and then a 39.7 % high time (99 ps at 41.247 ns), before the duty settles to about 52 to 53 % at the new frequency. The two reference stops at `cold` gave 48.6 and 48.8 %.

## Cause

The pulse comes at the MSB's gate edge. The switch turns on within a fraction of a tank cycle, so the MSB's MIMs join the tank wherever the swing leaves their terminals, and the tank's phase and amplitude jump. The slicer in `out_buf` turns that jump into one short pulse. Only `clk_out` and the tank nodes were read from the run, not `bclk` or the bank's terminals. The change from 43.40 % in the earlier run was not traced. Between the two runs the bank's on-state terminals moved from ground to `von`, the lock band at `cold` moved with the varactor's taps, and the bench's band search changed, and each of these changes the state of the cells at the gate edge.

## Fix

Not made in that run. The stacked push-pull cell of `bank-switch-sequence-ratings.md` already discharges the switch gate through a resistor, so that the switch opens over a few tank cycles; the same on the rising edge would spread the MSB's step over several cycles as well. The row stands on `signoff/pending` until the drawn cell is run on this bench at every corner.

## Run

`.ci/run` on a clean clone of 13d95e6, `build/signoff/arbona/spec/outgate/cold/switch` (the pulse widths were read from its `outgate.txt` at vdd/2).

## Resistor-biased bank and break before make

The bank cell was rebuilt with a resistor bias and a drain/source lead in both directions (`doc/failures/bank-nmos-bias-levels.md`), and the row was run again:

- With every gate changing at once, `signoff sim signoff/arbona.toml outgate` on the extracted bank (fixed MIM still 7.94 µm) gave 40.97 % at cold and 42.03 % at ss, 49.46 % at tt; the ff run was stopped unfinished when the sequence changed. But the `bandswitch` bench then gave `amp_ratio_pct` 78.3 % at ss against 80 %: for a few tank cycles a cell closing and a cell still opening both load the tank.
- A slower rising gate (the driver's PMOS through the same resistor as its NMOS) made that dip deeper in a scratch run of the MSB turning off at ss on the schematic (74.7 % against 81.5 %), so the rising edge stays fast.
- Break before make (the falling gates one logic cycle before the rising ones) lifted `amp_ratio_pct` to 91.5 % at ss and met every band-switch row at every corner in the clean-clone CI run of cc1ea69, but `output_pulse` fell to 37.81 % at cold and 38.12 % at ss (48.15 % tt, 47.50 % ff): the switch run's narrowest low time comes 3 ns after the falling gates, while the tank runs for 16 ns in band 0000, about 7 LSB above its old band, with the output gate held open.

The next step is a gap of a few ns rather than a logic cycle: the rising gate delayed inside the cell, by a short inverter delay on its driver's input, so that the opening switches are off before the closing ones start, and the tank spends only a few cycles between bands.
