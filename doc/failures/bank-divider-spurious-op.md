# Bank divider solved at 79 and 124 V

## What failed

The first `stress` run of the resistor-biased bank (`signoff sim signoff/arbona.toml stress --corner tt`, schematic bank) gave `peak_v` 124.7 V and `forward_v` 77.4 V at tt, −40 °C, while the 125 °C run gave 1.77 V. A plain `op` of that deck put `voff` at 79.2 V and `von` at 124.0 V.

## Cause

The kit's poly resistors carry a quadratic voltage coefficient, so their current falls back towards zero at very large voltages, and a chain of them has a second, unphysical solution far above the rails. The divider has no device that clamps its nodes to the supply, and Newton's first steps from zero took the −40 °C operating point there. The `vco` deck was not hit, because its operating points go straight to gmin stepping.

## Fix

`cells/vco.spice` sets `.nodeset v(xbank.voff)=0.65 v(xbank.von)=0.08`, so every deck that holds the oscillator (and the loop through `pll`) starts Newton near the real levels, and the `bankseq` and `bank_ac` decks, which hold the bank alone, set the same. The values are only a start: the solution is the circuit's own. The same `op` then gave 0.663 and 0.063 V, and the stress run at tt met its rows at both temperature ends.
