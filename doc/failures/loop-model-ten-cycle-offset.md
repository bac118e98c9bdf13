# Model against the ten-cycle run after the pump mend

## What failed

In the CI run of 7faa633 (four corners, extracted bank) the loop bench gave `model_error_pct` of 21.20 % at cold and 20.04 % at ss against the 20 % of `model_agreement`. Both come from the ten-cycle transistor run. The settling run agrees within 2.15 and 6.92 %.

At cold the ten-cycle run takes a 50 ps offset to 30.2 ps in ten reference cycles, while the free-running pre-run drifts by less than 1 ps. The model, fed with the pump's charge table at the lock voltage, goes only from 49.5 to 41.2 ps.

## Cause

The charge table was taken on the pump bench's circuit, with `fb` through the same two kit inverters as the reference and the pump enabled from its operating point. It puts zero net charge at about +37 ps at cold (−7.6 fC at 0 ps, +2.7 fC at +50 ps, table at 0.785 V), so the model saw only about 13 ps of the 50 ps step. The settling run has the same `fb` edges as that table, and it settles to 36.4 ps, where the table says it should. The ten-cycle run differs from the table in two ways.

- Its `fb` comes from the last `tspc_div2` stage, loaded by the next stage and the PFD. In the CI's cold run that edge rises from 20 to 80 % in 163 ps, against 103 ps for the reference, and the PFD's input stages switch later on a slow edge. In a scratch run of the pump bench's circuit at cold, 10 fF more on `fb` (rise 142 ps) raised the charge by about 2.9 fC at the same offset measured at the PFD's inputs, which moves the zero by about 15 ps.
- It enables the pump half a cycle before the first offset reference edge, and the pump's balance takes longer than a cycle to come back after `cp_en` rises. In the same scratch circuit, with `cp_en` raised at 1 ps or at 6 ns, the second cycle gave −0.51 and −0.48 fC at 30 ps and 3.60 and 3.57 fC at 50 ps, against −1.46 and 2.70 fC with the pump enabled throughout.

So the transistor loop saw more of the step than the table gave the model, and it corrected about 2.3 times faster at cold. At ss and tt the same shift is smaller, and at ff the model and run already agreed within 1.9 %.

## Fix

The ten-cycle comparison now takes its own charge table (`divider_charge_table` in `arbona/loop.py`). It is the pump bench's circuit with `fb` from a `tspc_div2` stage clocked at 250 MHz, loaded by a second stage and the 20 fF clock tree as in the ten-cycle deck, and with `cp_en` raised through a kit buffer half a cycle before the measured reference edge. The reference starts at 10 ns and its second edge is measured. A first run finds the divider's delay and the phase it starts in, and each later run launches the divider's clock so that its first rising edge lands at the wanted offset from the first reference edge. The PFD then pairs every `fb` edge with its own reference edge. The offset is measured at the PFD's inputs, where the ten-cycle run measures it. The settling run keeps the pump bench's table, taken at its own `vctrl`, since its `fb` comes through kit inverters.

A first version measured the second reference edge from 2 ns. At ff the divider's first rising edge then came after the first reference edge, the PFD held `up` through the measured cycle, and the table read about +600 fC at every offset. A table with no zero-charge crossing is now refused. A second version placed the divider's edge against the reference source instead of the reference at the PFD, and its offsets came out 107 to 145 ps early at ff and ss.

With the new table the zero-charge offset falls near 0 ps at tt, ss and ff and near 13 ps at cold. The table below recomputes the model on each CI run's own ten-cycle errors and free run, with the new table taken in scratch runs on that run's corner files at its lock voltage (the tt table from the first version of the fixture, which paired the edges correctly there).

| Corner | Zero charge, new table | `model_error_ten_pct`, old table | new table |
|---|---|---|---|
| tt | 3 ps | 10.58 % | 12.95 % |
| ss | 0 ps | 20.04 % | 8.08 % |
| ff | −1 ps | 1.94 % | 12.99 % |
| cold | 13 ps | 21.20 % | 6.83 % |

The loop bench at tt, with the first version of the fixture, gave 8.86 % against its own ten-cycle run and 7.15 % against its settling run (`signoff sim signoff/arbona.toml loop --corner tt`, commit d8eed05, extracted bank). With the final fixture the bench gave 6.90 % and 2.23 % at cold and 10.16 % and 6.92 % at ss (`--corner cold` and `--corner ss`, commit 7da2997). The model now corrects a little faster than the transistor loop at every corner, by 3.5 to 6.5 ps after ten cycles. The varactor's load on `vctrl` is not the cause: with the tank swinging at its 1.3 V differential amplitude it measured 0.80 pF at tt, the same as with the tank held at its common mode (scratch transient with a slow `vctrl` ramp each way).
