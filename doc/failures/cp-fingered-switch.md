# cp: two-finger steering switches conduct far less than one finger

## What failed

With the steering switches drawn as `w=6 l=0.15 nf=2` (NMOS) and `w=16 l=0.15 nf=2` (PMOS), the idle drain of the down source sat 0.27 V below the dump node and the up source drain 0.23 V above it, at 200 µA. Those drops eat the cascode headroom at the ends of the control window.

## Cause

At l = 0.15 with the source lifted off ground, the kit model gives the two-finger device about 2.6 times less current than a one-finger device of the same total width (202 µA against 522 µA at 0.27 V across it, source at 0.645 V). A check at the source at ground showed almost no difference, so the effect only shows in the switch's real bias.

## Fix

Every short-channel device in the pump is drawn with one finger. Fingers stay only on the long mirror and source devices (l ≥ 0.5), whose currents were checked against the one-finger references.

## Run

Scratch transient of the `pfdcp` deck at vmid with fb 1 ns ahead (`sp_wave.sp`), then an operating-point check of one switch with and without fingers (`sw.sp`), tt, schematic.
