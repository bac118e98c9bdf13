# pfd: reset pulse 460 ps with long-channel delay inverters

## What failed

The first reset path (NAND, then two inverters at l = 0.5 and a buffer) gave a reset pulse of 460 ps, against the 150 to 300 ps window. The up and dn pulses at zero offset were 530 to 640 ps wide.

## Cause

The flip-flops' clock-to-output delay and the reset-to-output delay are both near 250 ps with minimum logic, so the loop through the AND is already long before any added delay.

## Fix

The two delay inverters are minimum length (w 0.42 and 0.84 µm). The reset pulse is then 203 ps.

## Run

Scratch deck `tpfd.sp` (ref and fb through kit `inv_2`, 10 fF loads), tt, schematic.
