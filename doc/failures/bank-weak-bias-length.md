# Bank weak bias devices too long

## What failed

The first weak bias inverters on the switch terminals used L = 4 µm (PMOS) and L = 8 µm (NMOS) at w = 0.42 µm. In the first `bandswitch` run at tt the MSB terminals came back up with a time constant of about 200 ns after `ds3` fell, and 50 ns after the release the tank was still 29 MHz below its starting frequency. The bank's Q with every cell off was 87.

## Cause

A long on-channel is a distributed RC line. Its gate capacitance along a resistive channel loads the terminal with loss, and its resistance against the 450 fF of MIM and junction on each MSB terminal sets a slow pull-up.

## Fix

The lengths went to 2 µm (PMOS) and 4 µm (NMOS). The bank's Q with every cell off rose to 109. In the next `bandswitch` run the MSB terminals were at 0.10 V (average) when `g3` rose, 128 ns after `ds3`. The pull-up after `ds3` falls is still slow. About 80 ns after the release the tank was 22 MHz below its starting frequency, and this is left open here.

## Run

`bandswitch` bench at tt, schematic, first and second runs. AC of the bank alone at 4 GHz (`build/scratch/vco/bank_ac.sp`).
