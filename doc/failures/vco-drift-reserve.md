# Drift of a held band exceeds the 30 MHz reserve

## What failed

The plan reserves 30 MHz of varactor reach for the drift of a locked band between −40 and 125 °C. With band 8 held and `vctrl` at vdd/2, the `drift` deck printed a drift of about 41 MHz at tt and ss and 36 MHz at ff:

| Corner | f at −40 °C (GHz) | f at 27 °C (GHz) | f at 125 °C (GHz) | Drift (MHz) |
|---|---|---|---|---|
| tt, 1.8 V | 4.00413 | 3.98645 | 3.96312 | 41.0 |
| ss, 1.71 V | 4.07359 | 4.05520 | 4.03238 | 41.2 |
| ff, 1.89 V | 3.93334 | 3.91595 | 3.89756 | 35.8 |

The frequency falls as the part warms. A band searched at −40 °C therefore needs upward reach for the landing error plus the drift. With the 36 MHz landing error at ss, that is 77 MHz above `vmid`, against the 66 MHz the plan provides. The `band` deck at tt printed `reach_mhz = 74.7` at 27 °C, in a run made before the latest `out_buf` change.

## Cause

The cause has not been isolated. The runs rule out two simple explanations:

- The small-signal differential capacitance of the varactor, the bank (word 1000) and the core at their DC points moves by less than 2 fF from −40 to 125 °C at tt, which is about 5 MHz. The MIM capacitors and the coil model have no temperature coefficient.
- The VCO current stays within 1.5 % (2.37, 2.38 and 2.35 mA at tt) while the tank amplitude falls from 1.34 V to 1.19 V. At a fixed 27 °C, a change in tail current that lowers the amplitude raises the frequency by about 440 MHz per volt of amplitude. The lower hot amplitude therefore offsets part of the drift and does not cause it.

This points to large-signal capacitance that moves with temperature at a fixed swing. The most likely source is the varactor sections, because the swing crosses their C-V steps and the step positions follow the device threshold. For comparison, the tail NMOS threshold in the `bias` cell falls from 0.65 V to 0.51 V over the range.

## Fix

Not applied. The varactor's upward reach about `vmid` must cover the landing error plus the drift at every corner, so at least 77 MHz at ss with some margin. Alternatively, the drift must be reduced once its source is found. The drift is now the project row `temperature_drift`, and the reach should be checked at 125 °C as well as 27 °C.

## Run

In the sign-off run the `drift` deck printed 41.0 MHz at tt, 38.8 MHz at ss and 23.3 MHz at ff
(ss and ff there carry their high and low resistors and capacitors), so the project row
`temperature_drift` fails at tt and ss and stands on the pending list.

The first figures came from scratch copies of the deck, which are not kept in the repository:
`benches/drift.sp` was run as `build/scratch/drift/drift_tt.sp`, `drift_ss.sp` and `drift_ff.sp` (schematic cells, `.lib sky130.lib.spice` sections tt, ss and ff, whose passives are typical). The support runs are in the same folder: `order_tt.sp` (temperatures in reverse order, same figures), `cdiag_tt.sp` (small-signal capacitances) and `amp_tt.sp` (tail current moved at 27 °C).
