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

The pump now stops on the missing edge itself. With `hold_arm` set, a detector in `cp` turns
the pump enable off once `dn` has been high with `up` low for about 0.3 ns (0.2 ns at ff,
0.45 ns at ss), while `wide` keeps its 1 ns threshold for lock detection. In lock `dn` leads
`up` by less than 0.1 ns and the reset pulse raises both together, so the detector stays
quiet there, and it lets go as soon as `up` rises when the reference comes back. Note that
with `hold_arm` set a `dn` pulse in lock is now cut near 0.5 ns instead of 1.5 ns. We checked
it in a scratch deck with the `pfd`, `cp`, `bias` and `loop_filter` cells, 0.92 pF of
varactor on `vctrl` and the reference stopped after five edges in lock. The droop is taken
from the last reference edge to 48 ns after the first missing edge, without the tank ripple.

| Corner | Pump on after `dn` | Charge lost | Droop | Charge lost, before | Droop, before |
|---|---|---|---|---|---|
| tt | 0.48 ns | 0.079 pC | 3.0 mV | 0.247 pC | 15.1 mV |
| ss | 0.68 ns | 0.089 pC | 6.4 mV | 0.249 pC | 21.9 mV |
| ff | 0.35 ns | 0.072 pC | 2.0 mV | 0.240 pC | 11.4 mV |

The runs are `python3 build/work/hold/gen.py after CORNER` (and `before` with the old `cp`),
in `build/work/hold/run.after.*` and `run.before.*`. With `fb` leading by 150 ps in lock at
ff the detector's delayed node peaked at 0.33 V and the pump enable never moved
(`run.after.ff.-150`). In the `pump` bench (`signoff sim`, schematic cells) the untrimmed
static phase error went from 21.28 to 20.61 ps at tt and from 33.13 to 32.27 ps at ss, and
the worst mismatch sample from 52.02 to 52.21 ps at tt and from 76.51 to 77.15 ps at ss
(sample 8 at both). The `outgate` bench has not been run on the new pump.

## Runs

`python3 -m arbona.outgate` at tt with the corner files of `build/work/outgate/env.sh`
(schematic cells), runs `stop_rise` and `stop_fall` in `build/work/outgate/full.tt`, measured
again with the bench's windowed levels; `signoff sim signoff/arbona.toml outgate --corner ff` and `--corner ss`
(bank extracted, the rest schematic); and the probe deck
`build/work/outgate/run.tt/stop_rise/probe.sp`.
