# VCO tail starved of headroom

## What failed

The first core (NMOS pair 20 µm, PMOS pair 40 µm, tail 100/0.5 µm mirrored 1:25) drew 1.5 mA instead of 2.5 mA, and band 15 oscillated at only 0.47 V differential peak.

## Cause

The tail sat at 0.22 V source to drain, deep in triode. The cross-coupled stack needs about 1.7 V at 1.25 mA a side with standard-Vt devices at L = 0.15 µm, which leaves the PMOS tail almost nothing at 1.8 V. A later 300/0.25 µm tail was in saturation but lost 16 % of its current to DIBL against the diode.

## Fix

Wider pairs (NMOS 96 µm, PMOS 150 µm) lower the gate drive the stack needs, and the tail mirror went to L = 0.5 µm at 1:25 (400 µm against a 16 µm diode). The tail now holds 2.3 mA with 0.35 to 0.45 V across it.

## Run

Scratch transients of coil, core, varactor and bank at tt (`build/scratch/vco/osc.sp`), before the `band` bench existed.
