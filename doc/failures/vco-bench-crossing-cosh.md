# VCO bench voided at ff, 125 °C, 1.89 V by an overflow in the varactor model

## What failed

`make crossings` ran the `vco` bench at the new crossing `ff_hot_high` (ff, 125 °C, 1.89 V, resistors and capacitors low). The run printed `Error: 771 out of range for cosh` in `b.xvco.xvar.xvp2.bcg`, and signoff voids a run whose log holds an ngspice error, so the crossing gave no figure at all.

## Cause

The kit's `cap_var_hvt` model writes its gate charge with `log(cosh((v - vt)/slope))`. The error came at the operating point after a temperature step of the deck's drift runs (`reset`, `option temp`, `op`): ngspice's first plain Newton step took a varactor gate, which sits behind a MIM and a 20 µm `res_high_po`, tens of volts away, and the cosh overflowed. ngspice then fell back to gmin stepping and solved the point, so the figures were right, but the error line stayed in the log. A scratch copy with `.nodeset` on the varactor gates at their last levels moved the error to the next temperature step and did not remove it.

## Fix

`benches/vco.sp` sets `noopiter`, so every operating point starts with gmin stepping. A scratch copy of the crossing's deck with that option ran to the end with no error, 47 runs, and gave the same figures to the last digit as the run that recovered from the error (`f_low_ghz` 3.56098, `f_high_ghz` 4.15755, `landing_mhz` 24.1205, `kvco_mhz_v` 169.348). The deck was then run again at tt, ss, ff and cold (`signoff sim signoff/arbona.toml vco`, see `vco-bench-off-terminal-target.md` for the figures) and by `make crossings` at every crossing.
