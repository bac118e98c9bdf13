# Model against the ten-cycle run after the pump mend

## What failed

In the CI run of 7faa633 (four corners, extracted bank) the loop bench gave `model_error_pct` of 21.20 % at cold and 20.04 % at ss against the 20 % of `model_agreement`. Both come from the ten-cycle transistor run. The settling run agrees within 2.15 and 6.92 %.

At cold the ten-cycle run takes a 50 ps offset to 30.2 ps in ten reference cycles, while the free-running pre-run drifts by less than 1 ps. The model, fed with the pump's charge table at the lock voltage, goes only from 49.5 to 41.2 ps.

## Cause

The mended pump (saturated up source, replica amplifier) holds its match over the whole window, but its charge table puts zero net charge at about +37 ps at cold (−7.6 fC at 0 ps, +2.7 fC at +50 ps, table at 0.785 V). The pump bench gives a static phase error of 40 ps at `vmid` there, within its 80 ps row. The model therefore sees only about 13 ps of the 50 ps step and corrects slowly. The transistor loop passes below 37 ps within ten cycles, so in the closed loop its balance point lies lower than the charge table's. The gap reaches 10.6 ps after ten cycles, 21 % of the step.

## Fix

Not made yet. The charge tables are taken with the pump on its own, with the reference and `fb` through kit inverters. The next step is to find which condition of the ten-cycle run moves the balance point (`vctrl` ripple, the real `fb` edge from the divider, or the tank's common mode on the varactor) and take the table in that condition, or to bring the pump's static offset at cold back towards the 15 ps of tt, which would also shrink the share that the disagreement costs.
