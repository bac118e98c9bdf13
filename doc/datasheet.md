# Arbona datasheet (first cut, typical corner)

Arbona multiplies a 125 MHz reference by 32 to 4.000 GHz. Every figure below is from a
simulation of the schematic netlists in `cells/` at tt (1.8 V, 27 °C, typical resistors and
capacitors) unless its row says otherwise, and names the bench that printed it. The band deck
and loop figures come from the loop bench in the sign-off run; the other block decks were run
with `signoff sim` at tt. Nothing here is from an extracted layout. The block decks were not
run at ss or ff; the README gives the loop bench's figures there. Random jitter and phase
noise are not estimated yet.

## Top-level ports

| Port | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.8 V | one supply |
| `ref` | in | CMOS | 125 MHz reference |
| `clk_out` | out | CMOS | 4.000 GHz into 50 fF, parked low while `out_en` is low |
| `clk_div` | out | CMOS | 62.5 MHz logic clock |
| `fb` | out | CMOS | 125 MHz feedback clock |
| `wide`, `wide_seen` | out | CMOS | up or dn pulse over 1 ns, and its latch |
| `wide_clr` | in | CMOS | clears `wide_seen` while high |
| `g3`…`g0`, `ds3`…`ds0` | in | CMOS | bank gate and drain/source words (`band_g`, `band_ds`) |
| `cal1`, `cal0` | in | CMOS | 01, 10, 11 hold `vctrl` at `vmid`, `vlo`, `vhi` with the pump off |
| `cp_en`, `hold_arm` | in | CMOS | pump enable; `wide` stops the pump while `hold_arm` is high |
| `trim1`, `trim0` | in | CMOS | Icp 0.8, 1.0, 1.25, 1.5625 × 200 µA for 00, 01, 10, 11 |
| `out_en` | in | CMOS | opens the output gate |

The controller that drives these inputs from `clk_div` is not built yet. The loop bench holds
them with kit tie cells and raises `cp_en` through a kit buffer.

## Oscillator

The core is an NMOS and PMOS cross-coupled pair with a 1:25 PMOS tail mirror (2.5 mA from
the 100 µA `ivco`). The coil model is 2 nH with Q = 10 at 4 GHz. The varactor is four
sections of `cap_var_hvt` per side, AC-coupled through MIM capacitors, with gate biases
spread over the window by a resistor ladder and the wells on `vctrl`. The bank has four
binary cells (MIM, NMOS switch, MIM) and a fixed 111 fF MIM.

| Figure | Value | Run |
|---|---|---|
| band 0 (highest) at `vmid` | 4.517 GHz | band deck, tt |
| band 15 (lowest) at `vmid` | 3.648 GHz | band deck, tt |
| band nearest 4 GHz at `vmid` | 8 (3.986 GHz) | band deck, tt |
| Kvco where that band crosses 4.000 GHz | 164 MHz/V | band deck, tt |
| reach about `vmid` (smaller side) | 75 MHz | band deck, tt |
| Kvco spread over the control window | 9.0 % | band deck, tt |
| smallest tank amplitude over the 16 bands | 1.19 V differential peak | band deck, tt |
| oscillator power | 4.29 mW | band deck, tt |
| frequency shift of band 8 at `vmid`, −40 to 125 °C | 41.0 MHz | drift deck, tt |

### Band switching

The bank's MSB was switched on and off in band 7 with the controller's sequence (drain and
source pulled low, then 128 ns later the gate raised; gate lowered, then 128 ns later the
drain and source released), and again with gate and drain/source driven together.

| Figure | Sequenced | Together | Run |
|---|---|---|---|
| smallest tank amplitude across the switch | 1.18 V | 0.75 V | bandswitch deck, tt |
| drain/source level when the gate rises | 0.09 V | 1.66 V | bandswitch deck, tt |
| frequency before, on, after (GHz) | 4.049, 3.640, 4.026 | 4.049, 3.657, 4.031 | bandswitch deck, tt |

With both inputs driven together the switch turns on half-way while its terminals are still
near vdd, and the tank amplitude falls by 44 % before it recovers. The sequenced switch keeps
the amplitude above 1.1 V, so the separate gate and drain/source control is what keeps the
tank from choking. The frequency still moves by about 26 MHz when the drain and source are
pulled low, and settles slowly after they are released, so the controller must not count
right after a release.

## Divider chain

| Figure | Value | Run |
|---|---|---|
| tank cycles per `fb` cycle, per `clk_div` cycle | 32, 64 | divider deck, tt |
| duty cycle after `cml2cmos` at 2 GHz | 49.5 % | divider deck, tt |
| `fb` rise and fall (20 to 80 %) | 127 ps, 101 ps | divider deck, tt |
| tank crossing to `fb` edge | 0.97 ns | divider deck, tt |
| highest toggle frequency of one `tspc_div2` | 6.25 GHz | divider deck, tt |
| chain power | 1.67 mW | divider deck, tt |
| `div2_cml` input capacitance | 8.3 fF per side | divider deck, tt |

## Phase detector, pump and filter

| Figure | vlo | vmid | vhi | Run |
|---|---|---|---|---|
| up current (µA) | 199.9 | 200.8 | 200.2 | pfdcp deck, tt |
| down current (µA) | 196.0 | 197.7 | 196.5 | pfdcp deck, tt |
| up/down mismatch | 1.97 % | 1.55 % | 1.90 % | pfdcp deck, tt |
| static phase error, untrimmed | 9.1 ps | 14.7 ps | 23.6 ps | pfdcp deck, tt |
| net charge per cycle at −20, 0, +20 ps (fC) | −7.5, −2.4, 2.8 | −9.0, −3.9, 1.4 | −11.1, −6.2, −0.9 | pfdcp deck, tt |

| Figure | Value | Run |
|---|---|---|
| PFD reset pulse | 204 ps | pfdcp deck, tt |
| shortest pulse that raises `wide` | 1.11 ns | pfdcp deck, tt |
| pump stop after `wide` with `hold_arm` high | 1.37 ns | pfdcp deck, tt |
| `cal` error at `vlo`, `vmid`, `vhi` after 0.8 µs | 0.0, −4.0, −5.9 mV | pfdcp deck, tt |
| PFD, pump and bias power | 1.35 mW | pfdcp deck, tt |

The filter is Rz = 14.65 kΩ with Cz = 27.2 pF, Cp = 0.33 pF, R3 = 12 kΩ and C3 = 0.40 pF.
With Icp = 200 µA, Kvco = 145 MHz/V and 0.3 pF on `vctrl` it gives a 2.0 MHz crossover with
62° of phase margin by hand calculation; the model that will give these figures from the
benches is not built yet.

## Output path

| Figure | Value | Run |
|---|---|---|
| narrowest `clk_out` pulse over 16 arrivals of `out_en` | 48.5 % of the period | outbuf deck, tt |
| duty cycle at `clk_out` | 51.1 % | outbuf deck, tt |
| rise and fall into 50 fF (20 to 80 %) | 40 ps, 36 ps | outbuf deck, tt |
| `out_en` to first pulse | 2.8 to 3.8 cycles | outbuf deck, tt |
| buffer, gate and driver power | 4.21 mW | outbuf deck, tt |

## Whole loop

The loop bench first runs the band deck and picks the band nearest 4 GHz at `vmid`. It then
runs the whole `pll` on transistors with the pump never enabled, and moves the preset `vctrl`
until the oscillator averages 4.000 GHz over ten reference cycles. Those pre-runs also fit the
behavioural oscillator (frequency and Kvco at the lock point) and confirm that the divider
gives 32 oscillator cycles per `fb` period. The settling run puts the PFD, pump, filter, bias
and the varactor's load on `vctrl` on transistors around that behavioural oscillator and
divider, and applies a 1 ns phase step. The ten-cycle run is the whole `pll` on transistors,
with the reference 50 ps ahead of `fb` from the cycle in which the pump is enabled. Its
correction is taken against the same circuit with the pump never enabled.

| Figure | Value | Limit | Run |
|---|---|---|---|
| preset `vctrl` for 4.000 GHz, band 8 | 1.130 V (−0.05 MHz) | | loop bench pre-runs, tt |
| Kvco at the lock point | 164 MHz/V | | loop bench pre-runs, tt |
| settling to ±10 ps after a 1 ns step, held 1 µs | 1.20 µs | ≤ 5 µs | loop bench settling run, tt |
| phase error at the end of the settling run | 3.4 ps | | loop bench settling run, tt |
| oscillator cycles in each of ten reference cycles | 32 (every cycle) | 32 | loop bench ten-cycle run, tt |
| phase error after ten cycles, loop against free running | 21.5 ps against 50.8 ps | | loop bench ten-cycle run, tt |
| share of the 50 ps offset removed | 58.4 % | ≥ 5 % | loop bench ten-cycle run, tt |
| supply power in lock, every analog block | 11.4 mW | ≤ 36 mW | loop bench ten-cycle run, tt |

## Controller rules (controller not built yet)

The controller is the next part to be built. Besides the sequence in the plan, it must keep
these rules, which came out of the second review of the plan:

- Lock detection reads `wide_seen` and clears it with `wide_clr` after each sample, never
  `wide` itself, because `wide` has fallen again before `clk_div` can sample it.
- While watching, `wide_seen` set in several consecutive reference cycles with the reference
  present clears `locked`, parks the output and restarts the search. A tank that drifts just
  past the varactor's reach slips cycles while the 512-cycle frequency window still reads
  within 0.5 %.
- On `ref_lost` the running search window is discarded and the search restarts when the
  reference returns. The wait for lock has a timeout that restarts the search and sets
  `freq_err`.
- `icp_trim` is set from a Kvco measured on a divider tap fast enough to resolve 12 %, or it
  stays at nominal if the corner benches hold Kvco within 12 % without it.
- No frequency window is counted right after a bank cell's drain and source are released,
  because 80 ns after a release the tank is still about 22 MHz low (bandswitch deck, tt).

## Plots

The three plots are generated by `doc/plots.py` from the loop bench's run at tt (schematic) in
the sign-off run.

![Band curve](img/band_curve.png)

![Settling run](img/lock_transient.png)

![Ten-cycle run](img/ten_cycles.png)
