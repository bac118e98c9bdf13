# out_gate: static C2MOS latches too slow for the low phase

## What failed

After the synchroniser was made static with clocked-inverter (C2MOS) forward paths, the `outbuf` bench at tt printed `min_pulse_pct = 33.8`, and `40.7` after the forward devices were widened. `engate` moved 95 to 120 ps after the falling clock edge, right at the next rising edge.

## Cause

Each latch took 80 to 120 ps. The stacked pmos of a clocked inverter gives only about 100 uA into 8 to 10 fF, and the feedback inverter fought the forward path during the clk/clkb skew of about 30 ps. The slow first flip-flop also delayed the second one's data, so the delays added up.

## Fix

1. Pass-gate latches (1.0/2.0 um) with a minimum-size clocked feedback (0.42/0.42 um), so the forward path wins quickly.
2. An input inverter, so the pass gate never loads the controller wire (it had also distorted the `en` edge that the bench used to find the arrival phase).
3. The AND takes clk through two inverters (about 60 ps). `engate` now moves 52 to 55 ps after `clkd` falls and 69 to 75 ps before it rises, at tt.

After the fix the bench printed `min_pulse_pct` of 48 to 49 with no short first pulse.

## Run

`signoff sim signoff/arbona.toml outbuf --corner tt`, first with the sine drive and then with the oscillator.
