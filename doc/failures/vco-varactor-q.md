# Varactor Q too low with cap_var_lvt

## What failed

A first look at `sky130_fd_pr__cap_var_lvt` (w = 5 to 20 µm, l = 0.5 to 1 µm) gave a Q of 2 to 5 at 4 GHz across the middle of its C-V step. Behind a coupling MIM it would still have cost the tank a large share of its Q.

## Cause

The kit model's gate resistance grows with w/l (poly) and with the well spreading term, and peaks near the step.

## Fix

Units of `sky130_fd_pr__cap_var_hvt` at w = 2 µm, l = 0.25 µm were chosen. Their Q stays at 17 or more over the whole step, with a 2.5:1 capacitance ratio. Sections are built from these units with the kit's `vm` multiplier.

## Run

AC sweeps of single varactors at 4 GHz, tt, in `build/scratch/vco/char2.sp` to `char4.sp`.
