# pfd: up and dn pulses unequal at zero offset

## What failed

At zero offset the up pulse was 352 ps and the dn pulse 234 ps wide, a built-in static phase error of about 120 ps.

## Cause

The wire estimates on the inputs differed (10 fF on `ref`, 30 fF on `fb`), so the kit inverter driving `fb` arrived 75 ps late, and the second flip-flop saw a slower edge.

## Fix

Both inputs carry the same 20 fF estimate, since both wires cross the block. The pulses are then 260 and 261 ps. The drawn block must keep the two input wires matched.

## Run

Scratch deck `tpfd.sp`, tt, schematic.
