# Planted pump fault voided the pump bench instead of failing its row

## What failed

In the clean-clone CI run of 13d95e6 the planted fault `pump_source_half` (the pump's up source at half width) was not counted as caught. With the fault the pump bench stopped on "the charge curve does not cross zero within +-320 ps (estimate 533 ps)" at every corner, so `static_phase_error` gave no value, and signoff counts a fault as caught only when one of its row's items goes from pass to fail.

## Cause

The pump bench's offset grid ended at ±320 ps, four times the row's 80 ps, and a curve with no zero inside it was refused as a measurement error. A pump that far off is a design that fails the row, and the bench must say so with its figure.

## Fix

The grid now runs on to ±640 and ±1280 ps. The outer points are run only when the walk's estimate of the zero lies beyond 320 ps, so the nominal runs and the mismatch samples run exactly the points they ran before. With the fault applied to a copy, `signoff sim signoff/arbona.toml pump --corner tt --samples 0` gave `phase_error_ps` 545.39 (the low end of the window, 250.53 at `vmid`, 532.86 at the top) and the row missed, in 100 CPU seconds. The clean-clone CI run of 765195e then showed the three planted faults caught.
