# vco bench: short runs read the tank before its slow nodes settle

## What failed

The `vco` deck measures 43 points, each in a run of 12.5 ns (6 ns to settle, then 20 cycles). Its first version started every run from the same `.ic` on the tank and then from the off-cell terminal means of the previous run. Against runs of 300 ns the short runs read up to 17 MHz low, and the error grew along the sweep:

| Point (tt) | First version | Long run, 292 ns | Corrected start |
|---|---|---|---|
| band 0, vctrl = 0.4 V | 4371.4 MHz | | 4386.0 MHz |
| band 0, vctrl = vdd − 0.4 V | 4578.6 MHz | 4595.2 MHz | 4596.4 MHz |
| band 7, vctrl = 0.4 V | 3936.8 MHz | 3947.8 MHz | 3947.7 MHz |
| band 7, vctrl = vmid | 4013.6 MHz | 4023.6 MHz | 4024.0 MHz |
| band 15, vctrl = 0.4 V | 3561.7 MHz | 3568.5 MHz | 3568.0 MHz |

A second version also started the MSB terminals at 4.7 V through a deck error (`vector(4)` counts from 0 to 3, it does not give zeros), which read band 0 at 0.4 V 11 MHz high.

## Cause

The coil is a DC short, so the `.ic` on the tank sets the coil current and the swing starts at full size at once. That step shifts the mean of every node that is coupled to the tank through a capacitor. The released bank terminals sit about 0.125 V below vdd once the weak pull-up passes no mean current over the swing. A step moves them by about 50 mV, and they take 100 to 200 ns to come back. The varactor gates and their bias taps are pulled back by the bias ladder even more slowly, and `vctrl` needs about 50 ns through the filter's R3. Feeding a run's mean back as the next run's start made the terminal error accumulate from run to run, because every run added its own shift.

## Fix

Each run now starts the off-cell terminals and `vctrl` offset by the shift that the previous runs showed, so their means land on the settled values (terminals at vdd − 0.125 V, `vctrl` at its setting). The tank common mode and the starting amplitude also come from the previous run. A frequency is referred to the intended `vctrl` with the band's own slope when the `vctrl` mean still misses its setting, which happens by a few millivolts in the first run at a new setting. The deck prints the largest miss (`vctrl_miss_mv`) and the largest change of amplitude between the two halves of a count (`amp_step_mv`, about 1 mV, which is 0.4 MHz at 440 MHz/V).

The remaining difference to the long runs is −0.5 to +1.2 MHz at tt, and +0.1 MHz (band 7 at vmid) and +0.7 MHz (band 0 at vdd − 0.4 V) with the cells of 22:56. The varactor bias still drifts slowly after the start, so the short runs read slightly high near vmid and at the top of the window.

A run whose amplitude changes by more than 1.5 mV between the two halves of its count is run once more from its own end state. After a temperature step the bias and the amplitude took longer than 6 ns to settle (6.9 mV over a count at ss, −40 °C, about 1.5 MHz), so the four temperature runs settle for 20 ns.

## Runs

Scratch copies of the deck in `build/work/osc-bench/` at tt with the cells of 20 December: `vco_tt.sp` (first version), `vco_tt3.sp` (present deck before the slope correction), `long_pts.sp` (the four long runs) and `long2.sp` (two long runs with the cells of 22:56). `exp_b3.sp` showed that the MSB terminal mean follows its start value and shifts the band by 4 MHz for 0.54 V.
