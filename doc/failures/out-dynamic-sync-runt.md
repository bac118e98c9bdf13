# out_gate: dynamic synchroniser passed a metastable level and shortened a pulse

## What failed

With two dynamic C2MOS flip-flops (no feedback) on the falling edge of clk, the `outbuf` bench at tt printed `min_pulse_pct = 43.3`. The narrowest pulse was the first one after `en` rose at about 0.07 of a period after the rising clock edge.

## Cause

`en` arrived as the first master closed, and the master's dynamic node was held at 1.1 V. A dynamic latch has no loop gain, so the level did not resolve. The slave and the second flip-flop slowed down on the weak input, and `engate` rose only as clk rose again, which cut the first high phase short.

An earlier TSPC version had a related hazard. Its output stage pulled `engate` down to 1.05 V at every evaluation, because the precharged node was still high when the clock rose.

## Fix

Every latch in the synchroniser is now static, with a minimum-size clocked feedback inverter, so a metastable sample regenerates for a full cycle before the second flip-flop takes it.

## Run

`signoff sim signoff/arbona.toml outbuf --corner tt`, bench driven from a 4 GHz sine through 250 ohm a side (burst 5 of 16).
