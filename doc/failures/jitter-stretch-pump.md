# Jitter stretch row: the pump's nmos reference diode sets the jitter at ss

## What failed

The stretch row asks for at most 1.2 ps of integrated jitter (10 kHz to 40 MHz). The `model` bench gives 1.163 ps at tt, 1.276 ps at ss and 1.050 ps at ff, so the row is missed at ss. At ss the pump gives 76.9 % of the integrated phase variance and the tail path through the amplitude 20.9 %.

## Cause

The pump's dn source `xmd` is a 10:1 copy of the nmos diode `xn1`, and `xn1` takes its 20 µA from the pmos copy `xp2` of the reference `pref`. Noise on `pref` moves the up and the dn current together, so it cancels at `out` while both sources are on. Noise that arises in `xp2`, `xn1` or `xmd` reaches the dn current alone, and that of `xp2` and `xn1` is 100 times larger in power after the mirror.

We reran the bench's own `pump_noise` deck at ss (both sources on, `out` held at the lock point, 0.753 V) with ngspice's per-device noise summary and weighted each device's output current noise with the pump-to-phase transfer of the same run. The table gives each device's share of the pump's phase variance from 10 kHz to 40 MHz.

| Device (cell) | Share | Flicker | Thermal | pA/√Hz at 100 kHz | at 1 MHz |
|---|---|---|---|---|---|
| `xn1` (cp), nfet w = 5, l = 0.5 | 80.3 % | 64.9 % | 15.4 % | 120.3 | 51.6 |
| `xp2` (cp), pfet w = 16, l = 0.5 | 9.6 % | 1.8 % | 7.8 % | 27.9 | 19.6 |
| `xmd` (cp), nfet w = 50, l = 0.5, nf = 10 | 8.0 % | 6.4 % | 1.5 % | 37.9 | 16.3 |
| `xmu` (cp), the up source | 1.0 % | 0.2 % | 0.8 % | 8.8 | 6.2 |
| `xn1k` (cp), cascode of `xn1` | 0.7 % | 0.6 % | 0.1 % | 11.7 | 4.9 |
| largest in `bias` (`xmicp`) | 0.03 % | 0.00 % | 0.03 % | 0.06 | 0.40 |

The leading source is the flicker noise of `xn1`, the 20 µA diode that biases the dn source. It is 65 % of the pump's part and 50 % of the whole jitter variance at ss. Every device of `bias` stays below 0.05 % of the pump's part, because its noise reaches the pump through `ibn` and `pref` and cancels between up and dn.

## Attempt

We made `xn1`, `xmd` and the replica amplifier's tail `xant` (also on `nbias`) four times longer at the same W/L, all in fingers of 10 µm. Their gate area grows 16 times, which cuts their flicker noise by about that much, and the mirror ratio stays 10:1. The change lives only in scratch netlists, and `cells/cp.spice` is unchanged.

| Device | Now | Attempt |
|---|---|---|
| `xn1` | w = 5, l = 0.5 | w = 20, l = 2, nf = 2 |
| `xmd` | w = 50, l = 0.5, nf = 10 | w = 200, l = 2, nf = 20 |
| `xant` | w = 10, l = 0.5, nf = 2 | w = 40, l = 2, nf = 4 |

## Results

At ss the pump's output noise falls to 56.0, 38.8 and 37.5 pA/√Hz at 100 kHz, 1 MHz and 10 MHz (from 130.0, 58.1 and 38.4), and its phase variance to 0.38 of what it was. What is left is mostly thermal: `xn1` gives 57 % of the pump's part (43 % thermal) and `xp2` 23 % (18 % thermal).

| `model` bench | tt | ss | ff |
|---|---|---|---|
| `jitter_ps`, now | 1.163 | 1.276 | 1.050 |
| `jitter_ps`, attempt | 0.849 | 0.926 | 0.792 |
| `share_pump_pct`, now | 65.5 | 76.9 | 56.0 |
| `share_pump_pct`, attempt | 35.4 | 56.0 | 23.2 |

At ss and ff the attempt is a whole `model` run. Loop bandwidth, phase margin and lock time move by under 1 % (1.724 MHz, 65.09° and 24.428 µs at ss, 2.273 MHz, 60.49° and 23.612 µs at ff). At tt the figure is the tt run with the attempt's pump spectrum in place of the present one, the pump's weight in that run held fixed.

The pump bench keeps its match, gain and spur at every corner (the spur moves by 0.2 dB at most).

| `pump` bench, now / attempt | tt | ss | ff |
|---|---|---|---|
| `phase_error_ps` (worst of vlo, vmid, vhi) | 20.61 / 18.08 | 32.27 / 25.77 | 10.39 / 10.10 |
| `spur_dbc` | −79.25 / −79.33 | −78.05 / −78.28 | −79.26 / −79.08 |
| `gain_fc_ps` | 0.2464 / 0.2476 | 0.1872 / 0.1869 | 0.3250 / 0.3284 |
| `crossover_mhz` | 1.986 / 1.987 | 1.697 / 1.696 | 2.160 / 2.174 |
| `margin_deg` | 63.17 / 63.17 | 65.24 / 65.24 | 61.52 / 61.54 |

A DC sweep of the output with one source on at a time gives the window and the DC match. The window in the table is where both currents stay within 2 % of their value at `vmid`.

| DC sweep, now / attempt | tt | ss | ff |
|---|---|---|---|
| up current at `vmid` (µA) | 200.1 | 160.0 | 251.2 |
| dn current at `vmid` (µA) | 201.4 / 196.1 | 157.9 / 157.3 | 255.9 / 245.5 |
| window (V) | 0.27 to 1.48 / 0.26 to 1.48 | 0.31 to 1.37 / 0.30 to 1.37 | 0.25 to 1.58 / 0.23 to 1.58 |

Note that the dn current falls by 2.6 % at tt and 4.1 % at ff. The long devices have a lower threshold (0.549 V against 0.630 V at tt), so `nbias` drops from 0.742 to 0.676 V. The mirror then gives exactly 10.0 times the reference, where the present short pair gives 10.3 times because `xn1` and `xmd` differ by 5 mV in threshold. The DC mismatch between up and dn is then 2.0 % at tt, 1.7 % at ss and 2.3 % at ff, against 0.6 %, 1.3 % and 1.9 % now. The static phase error, which the pump's switching sets, still improves. Both devices sit at 0.154 V drain voltage against a vdsat of 0.125 V, which the low-voltage cascode sets and the attempt does not change.

## Outcome

The attempt meets the stretch row in the estimate at every corner (0.926 ps at ss, the worst) with the pump's match, gain and window kept. It was adopted in `cells/cp.spice` (commit 83adb57). On the adopted cell the `pump` bench at ss with its ten samples (`signoff sim signoff/arbona.toml pump --corner ss --samples 10`) gave a static phase error of 25.77 ps and a worst sample of 55.53 ps (sample 8), against 32.27 and 77.15 ps before, with the crossover and margin it measures unchanged (1.696 MHz, 65.24°). The other benches that hold the pump are rerun by the CI run of the commit that closes this work. The next source in the pump is the thermal noise of `xn1` and `xp2`, which a longer device does not reduce.

## Runs

- Now, ss: `signoff sim signoff/arbona.toml model --corner ss` (schematic), and the `pump` bench at ss run as `python3 -m arbona.pump` on the same header and cell netlist.
- Attempt, ss: `python3 -m arbona.model` and `python3 -m arbona.pump` with that header and a copy of the cell netlist in which only the three devices differ.
- Device shares: the bench's `pump_noise` deck with a noise summary at every point, weighted by the ratio of the run's `pump` column in `noise_sources.txt` to its `pump_noise.txt` spectrum, and integrated log-log over 2001 points.
- ff: `python3 -m arbona.model` and `python3 -m arbona.pump` on the ff header with the present cells and with the attempt.
- tt: the scaling above on a `model` run at tt of the same cells, and `python3 -m arbona.pump` with both netlists. The DC sweeps are scratch decks built from the `pump_noise` deck of each corner.
