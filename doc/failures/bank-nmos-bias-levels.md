# Stacked NMOS bank bias: oxide of the gate-at-vdd devices and a rectified off level

## What failed

The bank cell was first built as its scratch trials left it (`doc/failures/bank-switch-sequence-ratings.md`): on each switch terminal a long NMOS pull-up (l 2) and a long NMOS pull-down (l 8), both with their gates at vdd, each switched by two minimum NMOS on the gate and drain/source words, and `voff` lowered from vdd/2 to 0.45 vdd for band 0 at ff. Two things went wrong on the schematic:

- On the new `bankseq` deck (the bank alone on a 0.74 V swing a side at 3.85 GHz, every cell turning on and off with the controller's sequence) the MSB turning off gave 1.990 V at ff against 1.95 V. Terminal `dn3` went to −0.10 V 1 ns after the gate edge, and the long devices' gates at vdd then had 1.99 V across their oxide.
- In whole-oscillator scratch runs of the sequenced MSB switch, the frequency kept drifting long after the gate edge: at ss it fell 16 MHz over the 200 ns after the MSB turned on and was still moving 1.5 MHz per 40 ns at the end, so no settle within 2 MHz could be shown in a run of practical length.

## Cause

With split words the terminal settles where the pull-up from `voff` and the pull-down to `von` carry the same current. Lowering `voff` lowered that level from 0.60 to 0.54 V at ff, and the terminal's swing of about ±0.56 V plus the switch's opening offset took it below ground. Lengthening the pull-down to l 10 and shortening the pull-up to l 1.5 lifted the split level to 0.60 V and gave 1.874 V, but the second problem remained.

An NMOS pull-up whose gate sits at vdd conducts harder on the swing's troughs than on its crests, so an off terminal's mean rides 0.15 to 0.26 V above `voff`, by an amount that moves with corner and amplitude, and it gets there with a time constant near 100 ns. An on terminal reached `von` through the weak l 10 pull-down just as slowly. The terminal level moves the frequency by tens of MHz per volt, so the tank had a slow tail after every switch, and a bench could not even start an off terminal at its steady level.

## Fix

Each terminal now has a 60 kΩ poly resistor (xhigh_po, 0.35 by 10.4 µm) to `voff`, switched in by either word low, and a stack of two minimum NMOS to `von`, switched in by both words high. There is no device with its gate at vdd on a terminal, the resistor is linear, so an off terminal's mean sits at `voff` itself, and the stack pulls an on terminal to `von` within a few ns. `voff` is 0.38 vdd (0.68 V at 1.8 V). In the split state the terminal sits at `voff`, so a cell turning off is lifted there while its switch still holds its terminals together and then opens without a tail. Scratch runs of the whole oscillator on the schematic (the bench's corner headers and cells) settled within 5 to 9 ns of the gate edge, and `signoff sim signoff/arbona.toml bankseq` on the schematic bank gave 1.768, 1.699, 1.842 and 1.682 V with 0.061, 0.087, 0.052 and 0.121 V at tt, ss, ff and cold.
