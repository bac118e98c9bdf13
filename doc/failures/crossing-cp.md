# Pump's calibration hold misses vhi at the cold slow crossing

## What failed

The `pfdcp` deck steps `cal` through 10, 01 and 11 with the pump output free and reads `out` and `vctrl` 0.79 µs after each step, against the ladder's own `vlo`, `vmid` and `vhi`. At the crossing of the slow process with −40 °C and 1.71 V, `out` ends 144 mV below `vhi` and 23 mV below `vmid`:

| Run | `cal_err_mv_vlo` | `cal_err_mv_vmid` | `cal_err_mv_vhi` |
|---|---|---|---|
| tt (design run, schematic) | 0.02 | −4.0 | −5.9 |
| ss, −40 °C, 1.71 V | 0.02 | −23.2 | −143.9 |
| ff, 125 °C, 1.71 V | 0.01 | −1.9 | −2.4 |
| tt, res and cap high | 0.02 | −5.3 | −9.3 |
| tt, res and cap low | 0.03 | −3.6 | −4.8 |

`vctrl` follows `out` within 0.4 mV in every case. No row or block figure puts a number on this error, so the table records it without a verdict. It matters because the band search's final step counts at `vmid` once the `cal` move has had its 0.5 µs, and `cal_fail` is decided at `vhi`. With a Kvco near 164 MHz/V, 144 mV is about 24 MHz, three counts of a 512-cycle window, and 23 mV is about 4 MHz.

Every other figure of the pump path is met at all four crossings (up/down mismatch within 2.3 %, static phase error within 44 ps, reset pulse 187 to 261 ps, pump stop 1.1 to 1.8 ns after `wide`).

## Cause

Likely, not yet confirmed by a run: the hold is a transmission gate from each ladder tap to `out` (`xthin`/`xthip` for `vhi`) that has to charge Cz through itself. At 1.71 V, `vhi` sits at 1.055 V, which leaves the NMOS 0.66 V of gate drive, below a cold slow threshold of about 0.73 V, and the PMOS about 0.16 V over its threshold. The gate is then a high resistance, and Cz is still charging when the deck reads it. A settling trace of `out` after the step to 11 would confirm this.

## Fix

Not applied, because `cells/cp.spice` is not part of the crossings. A wider PMOS in the `vhi` and `vmid` gates, or a low-threshold device there, would lower the resistance at this crossing. The deck should then also print the time for `out` to settle within a few millivolts of the tap, so that a row can hold it against the controller's 0.5 µs.

## Run

`python3 -m arbona.crossings`, bench `pfdcp`, crossing `ss_cold`, which runs `signoff sim build/work/crossings/arbona_crossings.toml pfdcp --corner ss_cold` (ss models, res and cap high, −40 °C, 1.71 V), schematics. An earlier run as `signoff/arbona.toml --corner ss --at temp=-40 --at vdd=1.71` gave the same figures. The log is `build/work/crossings/pfdcp.ss_cold/spec/pfdcp/ss_cold/run.log`. The tt row comes from the design run in `build/signoff/arbona.sim.pfdcp/spec/pfdcp/tt/run.log`.
