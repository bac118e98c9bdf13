# filter: a large C3 leaves no phase margin

## What failed

A first choice of R3 = 4 kΩ with C3 = 2 pF could not reach 60° at a 2 MHz crossover for any zero and Cp placement (best 60.5° with Cz of 46 pF).

## Cause

With Rz near 14.7 kΩ (set by Icp, Kvco and N), C3 looks like part of Cp at the crossover, and Rz with about 2 pF puts a pole near 5.7 MHz.

## Fix

C3 is 0.40 pF with R3 = 12 kΩ, and 0.3 pF is allowed for the varactor gates and wire on `vctrl`. The loop then crosses at 2.00 MHz with 62.1°. If the varactor presents 0.6 pF, the margin falls to 57.5°, so its real load must be fed back into the filter.

## Run

Open-loop calculation of the filter transimpedance with Icp = 200 µA, Kvco = 145 MHz/V, N = 32 (scratch script `lf2.py`); no circuit simulation.
