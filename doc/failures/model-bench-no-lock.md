# model: a loop that never locks voided every model row

## What failed

With the planted fault `tests/faults/cp_half_source.patch` (the pump's up source at half width) the model bench at tt stopped with "the controller did not lock: no lock within 60.0 us" and exited 1. signoff then had no figure for any model row, so the fault that should move `loop_bandwidth` counted as a crash rather than a catch.

## Cause

The bench raised on any failure of the RTL's lock run, including the case where the run worked and the controller simply never declared lock. With half the up current the loop sits about 740 ps off, and the model's lock detection never sees 64 clean samples.

## Fix

`arbona.logic.run_lock` raises `NoLock` when the run ends without lock. The model bench then leaves `lock_time_us` unprinted, so its row fails as not measured, says so on stderr, and still prints the other figures. A build or run failure of the RTL still fails the whole bench.

## Run

`signoff sim signoff/arbona.toml model --corner tt` on a patched copy of the tree: `bandwidth_mhz = 0.870` (missed), `phase_margin_deg = 56.05`, `jitter_ps = 2.59`, no `lock_time_us`, `icp_ua = 96.9` against 244.4 unpatched.
