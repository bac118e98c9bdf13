# Arbona datasheet

Arbona multiplies a 125 MHz reference by 32 to 4.000 GHz. Every figure below comes from the
clean-clone CI run (`make check`) of commit dad879a on the schematic
netlists in `cells/`, with junction areas and estimated wire loads, at the three corners
tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V,
−40 °C, low). Nothing here is from an extracted layout. Each table names the bench that
printed it. Model figures are estimates from simulated block sensitivities and device noise,
because ngspice simulates no noise in a running loop. Figures of design decks that sign-off
does not run say so.

## Top-level ports

| Port | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.8 V | one supply |
| `ref` | in | CMOS | 125 MHz reference |
| `rst_n` | in | CMOS | asynchronous reset, released synchronously in `clk_div` |
| `clk_out` | out | CMOS | 4.000 GHz into 50 fF, parked low while `out_en` is low |
| `clk_div` | out | CMOS | 62.5 MHz logic clock, the register port's clock |
| `reg_sel`, `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]` | in | CMOS | register port |
| `reg_rdata[7:0]` | out | CMOS | register read data, one cycle after the address |
| `locked`, `ref_lost`, `freq_err`, `cal_fail` | out | CMOS | status flags |

Between the controller and the analog blocks run `band_g[3:0]` and `band_ds[3:0]` (bank gate
and drain/source words), `cal[1:0]` (00 loop, 01 `vmid`, 10 `vlo`, 11 `vhi` with the pump
off), `cp_en`, `hold_arm`, `icp_trim[1:0]` (0.8, 1.0, 1.25, 1.5625 × nominal), `out_en` and
`wide_clr`, and back `clk_div`, `fb`, `wide_seen` and `ref`.

## Registers

A write takes effect on the rising edge of `clk_div` when `reg_sel` and `reg_we` are both
high. Unused bits and addresses read as 0. `doc/controller.md` describes the controller's
operation, its clock-domain crossings and its timing.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | 1 | enable |
| | | 1 | 0 | manual band enable |
| | | 2 | 0 | start in lock (with bit 1) |
| | | 3 | 1 | `hold_arm` enable |
| 0x1 | BAND | 3:0 | 1000 | manual band |
| 0x2 | TRIM | 2 | 0 | `icp_trim` override enable |
| | | 1:0 | 01 | `icp_trim` override value |
| 0x3 | STATUS | 0 | 0 | `locked` (read only) |
| | | 1 | 0 | `ref_lost` (read only) |
| | | 2 | 0 | `freq_err` (read only) |
| | | 3 | 0 | `cal_fail` (read only) |
| | | 7:4 | 1000 | band in use (read only) |
| 0x4 | COUNT | 7:0 | 0 | low byte of the last window count (read only) |

## Oscillator

The core is an NMOS and PMOS cross-coupled pair with a 1:26.5 PMOS tail mirror (2.5 mA at tt)
on a 2 nH pi-model coil of Q 10. The tail's reference comes through a sink in the `bias` cell
whose mirror gate is low-pass filtered at about 28 kHz, because tail current noise reaches the
phase through the amplitude (about −0.44 GHz per volt). The varactor has six sections of
`cap_var_hvt` a side, AC-coupled through MIM capacitors. Their gate taps stand on a ladder
over a diode-connected PMOS, so the taps fall as the part warms and the held band drifts less.
The bank has four binary cells (MIM, NMOS switch, MIM, weak off-state bias on the switch
terminals) and a fixed MIM. Its LSB is about a quarter smaller than the first cut's, so the
landing error stays within 36 MHz.

The `vco` bench measures the oscillator on transistors, loaded by the divider and the output
buffer, with `vctrl` through the loop filter. The control window is 0.4 V to vdd − 0.4 V.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band 15 at 0.4 V, `f_low_ghz` (GHz) | 3.6454 | 3.6028 | 3.6482 | ≤ 3.90 |
| band 0 at vdd − 0.4 V, `f_high_ghz` (GHz) | 4.4502 | 4.4818 | 4.3633 | ≥ 4.10 |
| smallest overlap of adjacent bands, `overlap_mhz` | 104.1 | 76.5 | 118.3 | ≥ 1 |
| band nearest 4 GHz at `vmid` | 7 | 7 | 6 |  |
| landing error, `landing_mhz` | 26.9 | 28.5 | 26.4 | ≤ 36 |
| reach about `vmid`, `reach_mhz` | 84.0 | 70.8 | 89.1 | ≥ 66 |
| Kvco spread over the window, `kvco_spread_pct` | 2.4 | 3.5 | 8.9 | ≤ 12 |
| Kvco at the lock point, `kvco_mhz_v` | 168.9 | 156.5 | 172.6 | 144.3 to 183.7 (project row) |
| drift of that band, −40 to 125 °C, `drift_mhz` | 5.8 | 9.4 | 19.6 | ≤ 30 (project row) |
| upward reach at 125 °C (MHz) | 73.5 | 69.4 | 78.9 | ≥ landing + drift |
| downward reach at −40 °C (MHz) | 87.4 | 85.9 | 88.2 | ≥ landing + drift |
| smallest amplitude over the bands (V) | 1.228 | 0.989 | 1.377 | 1.0 to 1.6 (plan) |
| largest amplitude (V) | 1.435 | 1.256 | 1.608 |  |
| bench time (s) | 568 | 512 | 541 |  |

Run: `vco` bench in the sign-off run, schematic.

The reach at both temperature ends covers the landing error plus the drift at every corner.
At the crossing ss, −40 °C, 1.71 V, a design run of the `vco` bench (not in sign-off) gives
Kvco at the lock point of 203.9 MHz/V against 183.7, and a small-signal start-up deck gives a
start-up margin of 1.24 there. Both stand on the pending list as finds for the crossings.

![Tuning curves](img/tuning_curves.png)

### Band switching

The `bandswitch` bench switches 0111 to 1000 and back at `vmid` (every bit changes, the MSB
turns on and then off), once with the controller's sequence and once with gate and
drain/source driven together. It prints the smallest amplitude in percent of the steady
amplitude and the time from the drain/source release until the frequency holds within 2 MHz.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| smallest amplitude, sequenced, `amp_ratio_pct` (%) | 87.7 | 85.5 | 82.7 | ≥ 80 (project row) |
| settling after the release, sequenced, `settle_ns` | 104.6 | 148.7 | 72.3 | ≤ 960 (project row) |
| smallest amplitude, gate and drain/source together (%) | 72.6 | 62.9 | 72.6 |  |
| settling, together (ns) | 116.5 | 155.0 | 87.2 |  |
| bench time (s) | 1370 | 1286 | 1348 |  |

Run: `bandswitch` bench in the sign-off run, schematic.

The controller waits 60 logic cycles (960 ns) after a release before it counts.

## Phase detector, pump and filter

The `pump` bench puts the PFD, pump, bias, filter and varactor on transistors, with the
reference and `fb` through kit inverters, and measures the charge per reference cycle against
the offset at `vlo`, `vmid` and `vhi`. The static phase error is the offset of zero net charge.
The spur comes from the 125 MHz ripple on `vctrl` in a lock-like run and the Kvco the same
bench measures on the oscillator. The mismatch row runs the bench with ten fixed seeds at each
corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| static phase error, worst of three voltages, `phase_error_ps` | 21.3 | 33.1 | 10.9 | ≤ 80 |
| reference spur, `spur_dbc` | -79.6 | -78.5 | -78.9 | ≤ −42 |
| small-signal gain at `vmid`, `gain_fc_ps` (fC/ps) | 0.244 | 0.186 | 0.320 |  |
| Kvco measured by this bench (MHz/V) | 158.6 | 146.2 | 164.7 |  |
| bench time (s) | 190 | 185 | 216 |  |

Run: `pump` bench in the sign-off run, schematic.

The filter is Rz = 10.43 kΩ with Cz = 33.1 pF, Cp = 0.2 pF, R3 = 4.5 kΩ and C3 = 0.2 pF, set
from the pump's measured gain and 164 MHz/V. The varactor adds about 0.9 pF on `vctrl`. Rz and
the bias block's reference resistor are the same `res_high_po`, so Icp·Rz does not follow the
sheet resistance. `icp_trim` stays at its nominal code, because the varactor holds Kvco at the
lock point within 12 % of 164 MHz/V at every corner.

## Loop model

The model bench measures the blocks at each corner (filter elements, pump gain and charge
curve, band curve, Kvco where `vctrl` lands, the oscillator's impulse sensitivity from 20
charge kicks, `.noise` at 16 bias points over one cycle, the tail's sensitivity and noise, the
pump's output noise and the PFD's reset width) and then runs the linear loop, the noise
budget and the RTL's own search in Icarus against the event-driven loop.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lock from preset codes, search included, `lock_time_us` | 23.19 | 23.38 | 24.71 | ≤ 30 |
| bandwidth, `bandwidth_mhz` | 1.953 | 1.660 | 2.230 | 1.5 to 2.5 |
| phase margin, `phase_margin_deg` | 63.4 | 66.0 | 60.5 | ≥ 55 |
| integrated jitter 10 kHz to 40 MHz, `jitter_ps` (estimate) | 1.170 | 1.277 | 1.056 | ≤ 1.5 (stretch 1.2) |
| share: tail current through the amplitude (%) | 31.0 | 20.7 | 39.9 |  |
| share: pump (%) | 66.3 | 77.0 | 57.0 |  |
| share: oscillator devices (%) | 2.1 | 1.5 | 2.8 |  |
| share: filter resistors (%) | 0.59 | 0.79 | 0.44 |  |
| lock `vctrl` (V) | 0.928 | 0.989 | 0.934 |  |
| Kvco where `vctrl` lands (MHz/V) | 160.4 | 148.0 | 165.4 |  |
| pump gain (µA) | 244.4 | 187.0 | 324.2 |  |
| varactor load on `vctrl` (pF) | 0.934 | 0.749 | 1.110 |  |
| bench time (s) | 923 | 876 | 973 |  |

Run: `model` bench in the sign-off run, schematic.

The reference is left out of the jitter row. For a 125 MHz crystal with a −150 dBc/Hz floor and
a 1/f² part at −120 dBc/Hz at 1 kHz it adds 0.116, 0.105 and 0.126 ps at tt, ss and ff through the loop.

![Phase noise by source](img/phase_noise.png)

## Whole loop

The loop bench finds the band nearest 4 GHz with short oscillator runs and fits the
behavioural oscillator and divider from them. The settling run puts the PFD, pump, filter,
bias and the varactor's load on transistors around that fitted oscillator, and applies a 1 ns
phase step. The ten-cycle run is the whole `pll` on transistors, started in lock with the
reference 50 ps ahead, and its correction is taken against the same circuit with the pump
never enabled. The event-driven model, with the pump's measured charge per cycle, is run from
the same steps and compared.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| settling after a 1 ns step, `settle_us` | 1.023 | 1.375 | 0.775 | ≤ 5 |
| largest deviation from 32 cycles, `count_error` | 0 | 0 | 0 | 0 |
| share of a 50 ps offset removed, `correction_pct` | 65.2 | 50.5 | 63.5 | ≥ 5 |
| supply power in lock, `power_mw` | 11.75 | 6.73 | 14.96 | ≤ 36 at tt |
| model against both runs, `model_error_pct` | 6.91 | 8.96 | 10.02 | ≤ 20 |
| band used | 7 | 7 | 7 |  |
| lock `vctrl` (V) | 0.808 | 0.821 | 1.091 |  |
| bench time (s) | 1339 | 1256 | 1393 |  |

Run: `loop` bench in the sign-off run, schematic.

![Settling run](img/lock_transient.png)

![Ten-cycle run](img/ten_cycles.png)

## Controller and logic bench

The logic bench runs the RTL in Icarus through cocotb, its loops closed around the
event-driven model with the band curves of tt, ss and ff typed into `tests/cases/` (band
design deck, schematic). Its 39 cases cover a normal start-up at each corner, band
frequencies on a count boundary at each decision both ways, a tank that cannot reach 4 GHz, a
loop railed 1.5 % off, a drift of 0.6 % in lock, cycle slips, the `wide_seen` latch, a
reference pause during the search, the lock timeout, the reference stopped in lock at both
phases against `clk_div` and its return, start in lock and register writes at any time. Every
case also checks the bank sequence.

| Figure | Value | Limit |
|---|---|---|
| cases run | 39 | |
| failed checks (`failures`) | 0 | 0 |
| outputs unknown after reset (`reset_unknowns`) | 0 | 0 |
| lock time of the start-up case on the tt, ss, ff band curves | 23.30, 23.58, 24.26 µs | |
| reference cycles from the first missing edge to `ref_lost` (model and RTL) | 5.0 to 6.0 | 8 |

Run: `logic` bench in the sign-off run (RTL in Icarus, no corners). The transistor rows for
the monitor and the output gate wait for the `outgate` bench.

## Divider chain and output path (design decks, tt)

These figures come from the `divider` and `outbuf` design decks of the first cut at tt, which
sign-off does not run. `div2_cml` is now symmetric and the decks break its symmetry with an
initial condition. They were not run again at ss or ff.

| Figure | Value | Run |
|---|---|---|
| tank cycles per `fb` cycle, per `clk_div` cycle | 32, 64 | divider deck, tt |
| duty cycle after `cml2cmos` at 2 GHz | 49.5 % | divider deck, tt (first cut) |
| highest toggle frequency of one `tspc_div2` | 6.25 GHz | divider deck, tt (first cut) |
| narrowest `clk_out` pulse over 16 arrivals of `out_en` | 48.5 % of the period | outbuf deck, tt (first cut) |
| rise and fall into 50 fF (20 to 80 %) | 40 ps, 36 ps | outbuf deck, tt (first cut) |
