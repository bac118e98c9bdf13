# Start-up margin short in band 15

## What failed

With the NMOS pair at 48 µm and the PMOS pair at 120 µm, the small-signal start-up margin (core negative conductance over tank conductance at the tank's resonance) was 2.48 in band 15 at vctrl = 0.4 V, below the 2.5 required in every band.

## Cause

The tank's parallel resistance falls to 340 Ω in band 15, where the coil dominates the loss, and the pairs ran in moderate inversion with little gm to spare.

## Fix

The pairs were widened to 96 µm (NMOS) and 150 µm (PMOS). At the same tail current the margin in band 15 rose to 3.09 at 0.4 V and 3.31 at 1.4 V. The added device capacitance was taken out of the bank's fixed MIM. With the final varactor and bank the worst case is 3.28 (band 15, 0.4 V).

## Run

AC margin deck `build/scratch/vco/margin.sp` at tt (core and tank simulated apart, each at its own operating point).
