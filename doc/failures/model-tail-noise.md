# model: tail current noise through the amplitude sets the jitter

## What failed

The `model` bench printed `jitter_ps` of 3.20 at tt, 2.56 at ss and 3.72 at ff against 1.5 ps (stretch 1.2 ps). The tail path gives 92 %, 82 % and 95 % of the integrated phase variance, the pump 8 %, 17 % and 4 %, and everything else under 1 %.

## Cause

At tt a step of the tail current moves the tank by −115 MHz/mA, through an amplitude sensitivity of −437 MHz/V (−127 MHz/mA and −522 MHz/V at ff). The tail current is the bias block's 20 µA reference mirrored 1:5 (`xmnvco`) and then 1:25 (`vco_core` `xmd` to `xmt`), so the reference's noise arrives 125 times larger. A per-device `.noise` breakdown of the tail current at 1 MHz gives 61 % from the flicker noise of the bias diode `xmnd` (nfet, w = 4, l = 1) and 12 % from `xmnvco`. The tail's noise current is 0.79 nA/√Hz at 1 MHz, and the free-running phase noise it causes is −84 dBc/Hz at 1 MHz, against −110 dBc/Hz from the core's own devices.

## Fix

The `bias` cell's VCO tail sink now filters its mirror gate and uses long devices. The diode `xmnd` feeds the gate of `xmnvco` through `xrnf` (res_high_po, 0.5 MΩ) with `xcnf` (MIM, 10 pF) to vss, so with the gate's own capacitance the gate is low-pass filtered at about 28 kHz. The loop removes tail noise well below its 2 MHz bandwidth, so a corner near 30 kHz already gives almost all of what a 1 kHz corner would. Both mirror devices went from units of 4/1 to units of 2/6 (`xmnd` three units, `xmnvco` fifteen). The larger gate area cuts their flicker noise, and the lower gm cuts the thermal noise of `xmnvco`, which after the filter is the largest part left in the bias. Its vdsat rises from 0.18 V to 0.36 V at tt and leaves at least 0.18 V of margin to the 0.53 to 0.60 V on `ivco`.

A filter of 6 µs would hold the oscillator off for several microseconds after power-up, so an NMOS switch (`xmnbp`) shorts the resistor at start. It is driven by an inverter whose input `ntim` is a 1 pF capacitor charged by a 0.3 µA mirror leg from the reference, and it opens about 2 µs after the reference starts. By then `nvg` has followed `nsd` to within 0.2 mV. The switch is 4/0.15 because the body effect leaves it little overdrive at 0.96 V. A narrower one (1/0.15) left `nvg` 4 mV low when it opened, which is about 1.5 % of the tail current and took the filter's 6 µs to come back.

We use res_high_po and not res_xhigh_po for `xrnf`. The body of the kit's res_xhigh_po is a voltage-dependent resistor that ngspice's `.noise` treats as noiseless, so a filter built from it would look quieter than it is.

## Results

The tail current's noise at the VCO comes from a `.noise` run of bias and core set up as in the model's `tail_noise` deck (tank held at vdd, tail drain at its mean), at tt with the present `vco_core`. The tail-path jitter is that spectrum through the amplitude sensitivity and the loop of the first model run at the same corner.

| Tail noise (pA/√Hz) | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| before | 4859 | 1877 | 838 | 531 |
| after | 2194 | 447 | 153 | 124 |

| Tail-path jitter (ps) | tt | ss | ff |
|---|---|---|---|
| before | 3.24 | 2.46 | 3.85 |
| after | 0.64 | 0.51 | 0.73 |

What is left at tt is the thermal and flicker noise of `xmnvco` (49 %) and of the core's own diode `xmd` (46 %). The bias cannot filter `xmd`. A second filter on the core's tail gate takes the tail-path jitter to 0.18, 0.13 and 0.22 ps (same runs with a filtered copy of `vco_core`).

The tail current and the oscillation are nearly unchanged, because the new mirror's ratio is closer to 1:5 than the old one's (4.95 against 4.83 to 4.98 over the corners).

| At the lock point (20 ns run from a started tank) | tt | ss | ff |
|---|---|---|---|
| supply current change | +0.6 % | −0.9 % | +1.1 % |
| differential amplitude, before / after (V) | 1.347 / 1.351 | 1.142 / 1.136 | 1.543 / 1.553 |
| frequency change (MHz) | −1.5 | +1.9 | −5.9 |

The 11.5 pF on the gate is charged by the 20 µA reference through the bypass, which delays the start by a few hundred nanoseconds. From a 100 ns supply ramp the figures are:

| Start-up (µs after the ramp begins) | tt before | tt after | ss after |
|---|---|---|---|
| oscillation begins | 0.2 | 0.6 | 0.8 |
| 95 % of the final amplitude | 0.25 | 0.95 | 1.45 |
| supply current within 1 % | 0.35 | 1.25 | 2.1 |
| bypass opens | | 2.2 | 2.9 |

Opening the bypass moves the supply current by 0.1 %. Note that the timer capacitor has no discharge path of its own, so after a short dip of the supply the bypass may not close again and the gate then settles through the filter.

The model bench with the new `bias` gives:

| `signoff sim signoff/arbona.toml model` | tt | ss | ff |
|---|---|---|---|
| `jitter_ps` before | 3.20 | 2.56 | 3.72 |
| `jitter_ps` after | 1.131 | 1.277 | 1.056 |
| `share_tail_amplitude_pct` | 32.8 | 20.7 | 39.9 |
| `share_pump_pct` | 64.4 | 77.0 | 57.0 |

The 1.5 ps limit is met at all three corners. The 1.2 ps stretch target is met at tt and ff but missed at ss, where the pump now gives most of the jitter.

## Run

Before: `signoff sim signoff/arbona.toml model` at tt, ss and ff, schematic, with the per-device breakdown from a rerun of the bench's `tail_noise` deck with a noise summary. That tree had `xmt` at w=400 and an earlier loop filter. After: the same bench at tt, ss and ff, schematic, with `vco_core` at `xmt` w=424 and the loop filter of the same tree, so the change in `jitter_ps` also holds those edits. The pump's part is about what it was (0.91, 1.12 and 0.80 ps at tt, ss and ff). The noise, start-up and steady-oscillation decks are scratch decks of the bias cell and the `vco` parent alone, without divider or buffer loads, at the first model run's lock point of each corner (band 8 and `vctrl` 0.9875 V at tt). The start-up runs use `trap` with a 10 ps step.
