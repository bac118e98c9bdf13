# Start-up margin of a cold slow part

## What failed

The small-signal start-up margin (core negative conductance over tank conductance at the tank's resonance, band 15 at 0.4 V) is 1.24 at the crossing of the slow process with −40 °C and 1.71 V, against 2.5 required at the corners. The first cut's core and varactor give 1.28 there, so this is not new. The oscillator still starts and runs there: the `vco` deck at that crossing prints amplitudes of 1.12 to 1.39 V.

| Case | Margin |
|---|---|
| tt, band 15, 0.4 V | 3.61 |
| ss, band 15, 0.4 V | 2.64 |
| ss, band 15, 1.31 V | 2.81 |
| ss, band 0, 0.4 V | 3.72 |
| ff, band 15, 0.4 V | 5.50 |
| ff, 125 °C, 1.71 V, band 15, 0.4 V | 3.53 |
| ss, −40 °C, 1.71 V, band 15, 0.4 V | 1.24 |

## Cause

At rest the two pairs and the tail share 1.71 V. A cold slow NMOS needs 0.73 V of gate drive and the PMOS 0.89 V, which leaves the tail 0.09 V. The tail is deep in triode and the stack carries only 1.15 mA instead of about 2.5 mA, so the pairs have little gm until the swing builds.

## Fix

Not applied. An lvt NMOS pair of the same size frees about 50 mV of common mode and raises the margin at this crossing to 2.03 (2.92 at ss). It changes the core's capacitance and its drift, so it needs the whole `vco` bench at every corner and both crossings before it can replace the present pair.

## Run

Scratch AC deck `margin.sp` in `build/work/osc-design/` (not kept), core and tank simulated apart at the oscillator's operating point, with the cells now in `cells/`.
