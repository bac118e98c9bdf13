# div2_cml: symmetric start never divides

## What failed

With a perfectly balanced clock starting at its common mode, `div2_cml` sat with `op` equal to `on` for the whole transient, and every later stage stayed idle.

## Cause

The state with every differential node at zero is a valid (metastable) solution of a balanced latch loop. The tank drives only the common mode of each latch's outputs, so even an oscillator started from an initial condition does not move the divider off it. The simulator has no noise and no mismatch, while silicon leaves this state within a few cycles.

## Fix

One master load resistor (`xloadm2`) is drawn 1 % longer than its partner. The DC solution is then slightly unbalanced and the latch loop regenerates from it at once, in every deck that contains the cell (the closed loop too), with no initial condition on the divider. The offset is about 2 mV against a 0.6 V swing, so it moves the 2 GHz edges by well under a picosecond.

## Runs

`build/scratch/div/d2.sp` at tt before the fix printed a differential swing of about 10 fV at every input frequency. `build/scratch/div/d2noic.sp` after the fix, with no initial condition, divides at 3.5, 4.0 and 4.6 GHz with 0.5 and 0.8 V peak per side.
