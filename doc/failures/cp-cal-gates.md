# cp: `cal` gates too slow at the cold slow corner

## What failed

The `cal` hold is a transmission gate from each ladder tap (`vlo`, `vmid`, `vhi`) to the pump output. With standard-threshold gates (NMOS 4/0.15, PMOS 8/0.15) the `pfdcp` deck at ss, −40 °C, 1.71 V left `out` 144 mV short of `vhi` and 23 mV short of `vmid` 0.79 µs after each move (see `crossing-cp.md`). The controller runs its final count 0.5 µs after a `cal` move, and DR-15 allows 5 mV there.

## Cause

At 1.71 V, `vhi` sits near 1.06 V. The NMOS then has about 0.65 V of gate drive, below its cold slow threshold, and the PMOS is only a little above its own, so the gate is a high resistance. While Cz charges through Rz, the gate takes Rgate/(Rgate + Rz) of the step, and `vctrl` follows `out` through R3, so a gate that is not well below Rz (10.4 kΩ) leaves `vctrl` off the tap at the end of the wait.

## Fix

The gates are low-threshold devices: NMOS `nfet_01v8_lvt` 3 × 4/0.15 and PMOS `pfet_01v8_lvt` 3 × 16/0.35 (the PMOS at the kit's shortest low-threshold length), about 0.25 kΩ together. The `pfdcp` deck now reads `vctrl` 0.5 µs after each move against the ladder's own tap, with `vlo` and `vhi` each reached from the other end and `vmid` from both, and prints the worst distance as `cal_err_mv`.

| Run (`pfdcp` deck, schematic) | `cal_err_mv` |
|---|---|
| tt, −40 °C | 1.52 |
| tt, 125 °C | 1.78 |
| ss, −40 °C | 2.40 |
| ss, 125 °C | 2.45 |
| ff, −40 °C | 1.03 |
| ff, 125 °C | 1.29 |
| cold (ss, 1.71 V, −40 °C, res and cap high) | 2.40 |

The worst case is `vlo` reached from `vhi`, the longest move, where Cz is furthest from the tap when the wait ends.

## Run

`signoff sim signoff/arbona.toml pfdcp --corner C` for C in tt, ss, ff (each runs both temperature ends of the `cal_error` row) and `--corner cold` (its −40 °C run, which repeats ss at −40 °C), logs under `spec/pfdcp/*/run.log` of each run's folder.
