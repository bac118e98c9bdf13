# Whole-loop runs started the tank with a hard kick

## What failed

The loop bench's whole-loop decks preset the tank at 0.3 V either side of its common mode. In a pre-run at tt (band 8, `vctrl` 1.13 V, pump off) the tank swung 3.05 V peak in its first 4 ns against a steady 1.28 V, and the frequency over those 4 ns was 3.941 GHz.

## Cause

An `.ic` holds its nodes through the DC solution, where the coil is a short. The 0.6 V across the tank then drove about 130 mA through the coil's 4.5 ohm, and that current was released into the tank at t = 0. The steady tank carries a peak coil current of about 25 mA, so the start put some thirty times the steady energy into the tank.

## Fix

The loop bench's decks now preset the tank at 53 mV either side of its common mode (`TANK_PRESET` in `arbona/loop.py`, 0.106 V differential). That drives about the steady peak current through the coil's resistance, so the tank starts near its own amplitude. The band runs start from a common mode of vdd/3, and the whole-loop decks from the common mode that the band run measures. In the same pre-run the amplitude over the first 4 ns was 1.28 V.

A slower drift remains, and it is the same in every run from the same start. The varactor's wells sit on `vctrl`, and the charge they take as the tank starts lifts `vctrl` by about 20 mV. That step relaxes into Cz through R3 and Rz with a time constant near 37 ns, which moves the frequency by about 2 MHz over the ten cycles. The lock point is searched on the frequency over the ten cycles themselves, and the correction is taken against the pre-run at the same `vctrl`, so this drift cancels as before.

## Runs

`build/work/loop/exp1.py` at tt, `base` (0.6 V preset) against `gentle` (0.106 V preset), 80 ns each with the pump never enabled.
