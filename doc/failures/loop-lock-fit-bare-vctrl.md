# Lock fit: the first pre-run landed off 4 GHz

## What failed

In the CI run of 7faa633 the first pre-run of the loop bench landed 3.3 MHz below 4 GHz at tt and 9.1 MHz below at ff, outside the 1 MHz tolerance. Each corner then ran a second pre-run and its ten-cycle run, about 1,330 CPU seconds at tt, or 45 % of the bench.

## Cause

The lock point came from two band-deck runs with `vctrl` held through a resistor from a source, counted from 4 to 12 ns. In the `pll`, `vctrl` sits on the loop filter, and the tank's ripple on it moves the frequency. At tt a band-deck run with the loop filter between the resistor and `vctrl`, at the first pre-run's 0.982 V, read 3.9973 GHz from 4 to 12 ns, where the pre-run read 3.9980 GHz and the bare deck 4.0000 GHz (scratch run on the CI's tt corner files). The pre-run's own frequency also falls by 1.3 MHz from its first 12 ns to its ten cycles, while the charge on the filter settles after the preset.

## Fix

The two fit runs now have the loop filter on `vctrl`, run for 20 ns and count from 12 ns. The ten-cycle tolerance is 2.5 MHz, from the comparison's own need: the free run at the same `vctrl` takes off a start error exactly while the pump's charge stays straight in the offset, and 2.5 MHz drifts 50 ps in ten cycles, which keeps the run within about −10 to 100 ps. The charge tables are straight within 7 % there. With both, the first pre-run at tt landed 0.55 MHz below 4 GHz (loop bench at tt, commit d8eed05), and no second round ran.
