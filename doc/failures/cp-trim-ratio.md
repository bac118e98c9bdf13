# cp: trim steps off by up to 4 %

## What failed

With trim segments drawn at widths in the exact ratio 64 : 16 : 20 : 25 (l = 2), the four codes gave 165.5, 200, 243.8 and 299 µA, that is 0.83, 1.0, 1.22 and 1.50 of nominal against 0.8, 1.0, 1.25 and 1.5625.

## Cause

The narrow segments (1.6 to 2.5 µm) carry less current per micron than the 6.4 µm base at the same gate voltage, and the base, summed with one segment at code 01, was set against a diode of a different width.

## Fix

The widths were corrected from the measured currents (base 6.19, segments 1.86, 2.28 and 2.83 µm) and the `ibn` diode set to 7.83 µm for 200 µA at code 01. The codes now give 159.5, 200.1, 250.4 and 313.2 µA (0.797, 1.0, 1.251, 1.565).

## Run

Scratch DC deck `tcp.sp` at each code, output at 0.8 V, tt, schematic. The ratio depends on narrow-width effects, so it must be rechecked at ss and ff.
