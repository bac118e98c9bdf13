# Bank switch sequence beyond the device ratings

## What failed

The `bandswitch` bench now prints the largest device voltage (`peak_v`) and junction forward bias (`forward_v`) on the tank and bank nets across each MSB switch. With the controller's sequence (drain/source of the cells turning on pulled low, every gate changed 8 logic cycles later, the cells turning off released one cycle after that) both project rows fail at tt:

| Figure | MSB on (0111 to 1000) | MSB off (1000 to 0111) | Limit |
|---|---|---|---|
| `peak_v` (V) | 2.479 | 2.500 | ≤ 1.95 |
| `forward_v` (V) | 0.708 | 0.722 | ≤ 0.3 |
| `amp_ratio_pct` | 90.2 | 90.0 | ≥ 80 |
| `settle_ns` | 3.5 | 7.2 | ≤ 960 |

At `cold` the same bench gave 2.365 V and 0.689 V (amplitude ratio 84.8 %, settle 13.2 ns).

## Cause

The worst figures come in three phases (largest value in each span, MSB on):

| Span | `peak_v` (V) | `forward_v` (V) |
|---|---|---|
| steady, before the switch (0 to 15 ns) | 1.84 | 0.05 |
| drain/source high, gate low (15 to 143 ns) | 2.19 | 0.39 |
| gate edge to the release (143 to 159 ns) | 2.48 | 0.71 |
| release (159 to 200 ns) | 2.24 | 0.49 |
| after the release (200 to 459 ns) | 1.84 | 0.48 |

A cell that turns on has its terminals pulled from `voff` towards 0 V while its switch is still off, so the tank's swing of about ±0.6 V on each terminal takes them below ground. The weak NMOS then has 2.2 V from gate to drain and the drain junction is forward biased. Both pass their limits within 2 logic cycles of the drain/source edge.

A cell that turns off opens its switch with its terminals at 0 V and its drain/source still high. The swing reappears around 0 V at once, which gives the 2.48 V gate-to-drain on the weak NMOS and 0.71 V of forward bias. After the release the weak PMOS should lift the terminals back to `voff`, but with 0.9 V of gate drive and its well at vdd it supplies very little current, so the terminals stay near 0 V and the forward bias stays at 0.47 V for hundreds of nanoseconds, far beyond the settle wait.

## Trial with a shorter lead

A scratch copy of the bench deck with the drain/source lead cut to one logic cycle (16 ns) was run at tt for the MSB turning on. The MSB then meets both limits on its own nets: its terminals still swing from 0.03 to 1.16 V when its gate rises, the switch turns on hard, and the swing on its terminals collapses to a few tens of millivolts about ground (lowest −0.04 V). The cells turning off (bits 2 to 0) still give 2.48 V and 0.71 V at their gate edge and 0.47 V of forward bias after their release, so the shorter lead alone does not meet the rows.

A second scratch copy also released the cells turning off on the same edge as the gates (`seq2_on.sp`, MSB turning on, 200 ns). The weak NMOS of a cell turning off then has its gate low before the swing returns, and the largest device voltage over the run fell to 1.89 V. The forward bias rose to 0.75 V, because the falling switch gate couples the floating terminals below ground (bit 0 swings from −0.75 to +0.04 V right after the edge) and the weak PMOS lifts them by only about 0.2 V in 170 ns.

| Trial at tt, MSB turning on | `peak_v` (V) | `forward_v` (V) |
|---|---|---|
| bench sequence (lead 8 cycles, release 1 cycle after the gates) | 2.479 | 0.708 |
| lead 1 cycle, release 1 cycle after the gates (`seq1.sp`) | 2.48 | 0.71 |
| lead 1 cycle, release with the gates (`seq2_on.sp`) | 1.89 | 0.75 |

## Fix

Not finished. The cells turning on need their gate raised while their terminals are at an intermediate level (one logic cycle after the drain/source edge at tt, to be checked at every corner). The cells turning off need their drain/source released no later than their gate falls, and their terminals lifted towards `voff` while the switch is still on, so the swing never returns around 0 V. The weak PMOS cannot do that in any wait the controller can afford: a pull-up that lifts the MSB's terminals (about 0.9 pF with their MIMs) by 0.45 V within three logic cycles needs about 10 µA, where the present one gives about half a microampere (from bit 2's rise in `seq2_on.sp`). Either change touches the bank cell, its layout and `rtl/sequencer.sv` (`DS_LEAD` and the release), and the bank's Q with every cell off (2010 at tt) leaves room for a stronger pull-up.

## Run

`signoff sim signoff/arbona.toml bandswitch --corner tt` and `--corner cold` on the branch `bank` at 83d62c6 (bench_seconds 1659 and 1614, cpu_seconds 2399 and 2348 on a shared machine), and the scratch decks `seq1.sp` (the bench's `msb_on_sequenced` deck at tt with `t_lead=16n`, 260 ns) and `seq2_on.sp` (the same with `t_cycle=0n`, 200 ns), run with plain ngspice on the bench's tt header and cells.
