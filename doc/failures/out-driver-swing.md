# out_gate: first driver chain could not swing clk_out at 4 GHz

## What failed

The first cut of `out_gate` (NAND2 with 1.0 um pmos, then inverters at fanout 3 up to 4/9 um) left `clk_out` between 0.78 V and 1.86 V with the gate open. The high time read 72 % to 88 % of the period, so the output never reached the low rail.

## Cause

Each stage took 50 to 60 ps, and the weak NAND pull-up made `gb` rise over about 90 ps. A node that needs most of a 125 ps half period to move cannot settle before the next edge, so the error grew along the chain instead of being restored.

## Fix

The chain was rebuilt at fanout 2.5 with every pmos widened until rise and fall delays match (NAND pmos 3.4 um, final stage 5/13.65 um). The out_buf stages were balanced the same way. Edges into 50 fF are now about 40 ps rising and 36 ps falling.

## Run

Scratch transient at tt with a 4 GHz sine on the buffer input, before the `outbuf` bench existed.
