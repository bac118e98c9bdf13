# pfd: down pulse grows 0.95 ps per ps of offset

## What failed

The first `pfdcp` bench took the pump currents from the slope of charge against offset between 200 and 400 ps, and printed `iup_ua_vmid = 200.9`, `idn_ua_vmid = 190.1` and a mismatch of 5.5 %, while the DC sweep of the pump alone matched within 0.5 %.

## Cause

When fb leads by 400 ps rather than 200 ps, the dn pulse grows by 190 ps, not 200 ps, because the reset AND fires about 10 ps earlier when its `qd` input has settled longer. The pump current inside the pulse was 200 µA in both runs.

## Fix

The bench divides the extra charge by the measured growth of the pulse width (at 0.9 V), so it reports the pump's own currents. The small gain difference between up and dn is a property of the PFD and shows in the charge per cycle near zero offset, which the bench also prints.

## Run

`signoff sim signoff/arbona.toml pfdcp --corner tt` (first version of the deck) and a scratch transient at offsets of −400 and −200 ps (`sp_wave2.sp`), schematic.
