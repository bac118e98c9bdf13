# div2_cml: latch loop gain below one

## What failed

The first cut of `div2_cml` (500 µA tails, 800 Ω loads, regular-Vt pairs) did not divide. Started with 0.4 V between the master outputs, both latches lost their differential state within two input cycles and the outputs settled to a common-mode ripple at 4 GHz.

## Cause

The cross-coupled pair had a loop gain gm·R of about 0.96. Its sources sat at 0.58 V, so body effect raised the threshold to 0.81 V, and at 216 µA a 3 µm device gave only 1.2 mS. Below unity gain a latch cannot hold, and the loop of two latches cannot toggle.

## Fix

The pairs and clock devices moved to `nfet_01v8_lvt`, and the loads went up to 2.4 kΩ while the tails went down to 250 µA (5× the bias diode). The swing stays near 0.6 V per side, the loop gain roughly doubles, and the tail keeps its headroom at ss. The larger load also cut the power to about 0.9 mW. A first fix that kept 500 µA with 1.2 kΩ divided at tt but failed at ss with a 0.7 V clock common mode, because the 3 µm clock devices could not carry 500 µA from a 1.2 V peak and pushed the tail into triode.

## Runs

Scratch decks in `build/scratch/div/` with an ideal differential sine on the clock pair: `d2b.sp` (tt, decay seen), `d2.sp` (tt, 3.5 to 4.6 GHz, 0.5 and 0.8 V peak) and `d2ss.sp` (ss, 1.71 V, 125 °C, 0.7 V common mode). After the fix every case divides, with a differential output swing of 0.41 V peak or more at ss.
