# model: the first-cut filter misses bandwidth and margin

## What failed

With the first cut's filter, the `model` bench at tt printed `bandwidth_mhz = 2.623` and `phase_margin_deg = 50.35`, against 1.5 to 2.5 MHz and at least 55°.

## Cause

The measured gains differ from the ones the filter was set for. The pump moves an effective 260 µA (`pump_gain`) and Kvco where `vctrl` lands in band 8 is 165 MHz/V, against 200 µA and 145 MHz/V. The filter also assumed 0.3 pF on `vctrl` for the varactor and wire, while a small-signal run of the `varactor` cell at the lock voltage (0.987 V, tank nodes at their 0.61 V mean) gives 0.758 pF. With the filter's own 0.41 pF and 20 fF of wire the node held 1.19 pF, so R3 (12 kΩ) put a pole near 11 MHz.

## Fix

The filter was re-centred on the measured gains and a varactor load of 0.73 pF (Rz 9.77 kΩ, Cz 30.7 pF, Cp 0.2 pF, R3 6 kΩ, C3 0.2 pF). The bench then printed 2.034 MHz and 62.76° at tt, and 2.174 MHz and 59.89° at ff.

## Run

`signoff sim signoff/arbona.toml model --corner tt` before and after the change, and `--corner ff` after it, schematic.
