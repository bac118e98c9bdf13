# cp: cascode gate bias diodes too weak

## What failed

The first pump used `w=1 l=4` diodes for the cascode gate biases. In the DC sweep of the output from 0.3 to 1.5 V (up steered to `out`, then down), `pcas` sat at 0.03 V and `ncas` at 1.44 V. Both cascodes were driven as switches, and the match was 6.2 % at 0.3 V and −6.1 % at 1.4 V.

## Cause

A 20 µA diode of W/L = 1/4 needs more gate drive than the supply allows, so the bias node runs to the rail and the cascode leaves saturation.

## Fix

`pcas` comes from a `w=3 l=1` PMOS diode (0.37 V, about 0.33 V below `pref`), and `ncas` from a `w=1.5 l=1` NMOS diode (0.92 V, 0.18 V above `nbias`). The steering switches were widened at the same time. The DC match is then within 1.1 % from 0.4 to 1.4 V at trim 01.

## Run

Scratch DC deck `tcp.sp`, tt, schematic, with the bias cell feeding `ibn`.
