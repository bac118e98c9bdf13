# Holdover: vctrl falls more than 20 mV before the monitor's flag

## What failed

The `outgate` bench at tt stops the reference after eight cycles in lock, with `hold_arm` set.
`vctrl` fell by 21.8 mV (stop on a rising edge of `clk_div`) and 27.5 mV (stop on a falling
edge) from the last reference edge to `ref_lost`, against the `holdover_droop` row's 20 mV.
Its lowest point between the two was 126 mV below the level before the stop, about 3 ns after
the first missing edge. The flag itself came 5.1 and 6.1 reference cycles after the first
missing edge. At ff the same runs gave 14.9 and 18.9 mV (lowest point 115 mV), inside the row,
and at ss 23.4 and 30.6 mV (lowest point 131 mV).

## Cause

The first `fb` edge after the reference stops sets `dn`, and the pump sinks its 200 uA until
the discriminator's `wide` (1 ns) and `hold_arm` turn it off. A scratch run of the same event
showed `dn` high at 47.5 ns and the pump enable low at 49.0 ns, so about 0.26 pC left the
filter. That charge comes first out of Cp (0.2 pF) and then out of the 1.1 pF on `vctrl` (C3
and the varactor wells), and it spreads into Cz through Rz and R3 with a time constant near
20 ns. Settled over the whole filter it would be about 8 mV, but the flag comes only about
50 ns after the dump, when some 15 to 20 mV of the transient are still left on `vctrl`.

Note that `vctrl` also carries a ripple of about 100 mV peak to peak from the tank through
the varactor wells, so the bench takes each level as the mean over the four tank periods
before the instant.

## Fix

None in the cells this bench owns. The pump must stop sooner on a missing edge, or the dump
must be smaller: for example a shorter discriminator delay for `hold_arm` alone, or a pump
enable that also falls on a `dn` pulse once `hold_arm` is set and no reference edge has come.
Both are changes to `pfd` or `cp`, and the row stays open until one of them is made.

## Runs

`python3 -m arbona.outgate` at tt with the corner files of `build/work/outgate/env.sh`
(schematic cells), runs `stop_rise` and `stop_fall` in `build/work/outgate/full.tt`, measured
again with the bench's windowed levels; `signoff sim signoff/arbona.toml outgate --corner ff` and `--corner ss`
(bank extracted, the rest schematic); and the probe deck
`build/work/outgate/run.tt/stop_rise/probe.sp`.
