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

The step planned then was a gap of a few ns inside the cell rather than a logic cycle. It was not built, because the runs below showed that the narrow pulse follows the falling gates alone, 3 ns after them and 13 ns before the rising gates, so a shorter gap would not remove it.

## The cause in the output path

`out_buf` and `out_gate` were run on their own (scratch harness: the cells of ca9ce36, the `bias` cell, `out_gate` open into 50 fF, at each corner's models) on the tank voltages recorded in the `switch` runs of the clean-clone CI run of ca9ce36, with 8 steady periods repeated ahead of the switch so that the coupling capacitors start settled. The harness gave the same narrowest pulses as the bench: 38.33 % at cold (bench 37.81), 38.28 % at ss (38.12), 48.20 % at tt (48.15), 47.54 % at ff (47.50).

- No differential half-period of the tank falls below 48.7 % of its period through the switch. At the falling gates its period goes from 250 to 240 ps within about 0.75 ns, its differential amplitude dips 5 % and then rises 4 %, and its common mode dips 15 mV and rises 14 mV; at the rising gates the period goes to about 260 ps.
- On synthetic tanks at cold, an abrupt 4 % frequency step alone gave 41.1 %, a 1 ns ramp 45.2 %, a 5 ns ramp 46.9 %, a 5 % amplitude step alone 48.3 % and a 30 mV common-mode step alone 47.8 %. The recorded phase with the amplitude and common mode held constant gave 44.8 % at cold and 46.0 % at ss; with the recorded amplitude added 42.1 and 42.1 %, with the recorded common mode instead 43.6 and 45.0 %.
- Stage by stage, the crossings of the CML outputs and of the slicer input move by less than 1 ps; the slicer output `xa` (0.74 V peak to peak at 4 GHz, not rail to rail) moves up to 3 ps, `bclk` up to 8 ps, and `out_gate` adds the rest. `out_gate` alone on an ideal clock with the same period steps follows them without a transient, so the chain's memory is in `out_buf`.
- With the slicer's feedback resistor ten times larger the shortened pulses after the step lasted ten times longer, so the slicer's self-bias loop is the memory: at a fixed bias the slicer chain's duty moves by about 20 ps for a 4 % step in frequency, and the loop pulls it back within about 1 ns.

## Fix

The second CML stage of `out_buf` runs at 600 µA instead of 400 µA (0.84 V a side instead of 0.56 V), so the slicer's input swings further past its trip point and its duty moves less with the tank's period and amplitude; the slicer's feedback resistor is 20 kΩ instead of 40 kΩ, so it re-centres within about 0.5 ns; and the output stage's PMOS is 18.4 µm instead of 17.2 µm (p/n 3.1), which puts the steady duty back between cold and ss. In the harness the same recorded tanks give 44.58 % at cold, 45.29 % at ss, 47.44 % at tt and 47.17 % at ff. A larger output-stage PMOS (19.8 µm) gave 42.77 % at ss, with the 600 µA stage a 15 % larger slicer or gain-stage PMOS gave 11.5 and 14.5 % at ss, and with the 400 µA stage feedback resistors of 10 and 5 kΩ moved the steady duty by up to 9 ps and about 50 ps, so the sizes stay where they are.

`signoff sim signoff/arbona.toml outgate` with the new cell (commit e4d93ea, one clone per corner) gave `min_pulse_pct` 44.58 % at cold, 45.27 % at ss, 47.43 % at tt and 47.12 % at ff; `signoff sim signoff/arbona.toml outbuf` gave `duty_pct` 46.75 and 50.74 % at tt (−40 and 125 °C), 47.52 and 50.29 % at ss, 47.45 and 49.26 % at ff (48.42, 50.82, 51.07, 50.38, 47.84 and 49.32 % before). The output path draws 0.3 to 0.4 mW more (`p_out_mw` of the `outbuf` deck at tt: 6.34 and 6.61 mW at −40 and 125 °C, against 5.93 and 6.29).

The clean-clone CI run of 511bcda gave the same `min_pulse_pct` at all four corners (44.58 % cold, 45.27 % ss, 47.43 % tt, 47.12 % ff) and `output_duty` from 46.75 to 50.74 %, so `output_pulse` is met and off the pending list.
