# cp: up source leaves saturation at the top of the window

## What failed

The pump must hold its match over the whole control window, 0.4 V to vdd − 0.4 V, because `vctrl` can land anywhere in it and then drift. The first pump was measured only at `vmid` ± 0.2 V. At ss it gave a static phase error of 114 ps at vdd − 0.45 V, and a scratch run at ss put the up current 5 % below the down current at 1.31 V (both as recorded in the architecture's operating range section).

## Cause

The up path stacks the source `xmu`, its cascode `xmuk` and the steering switch between vdd and `out`. At 1.71 V and `out` at 1.31 V that leaves 0.4 V for all three. The source was 160 µm (16 fingers of 10 µm) at l = 0.5, and the cascode gate `pcas` sat about 0.33 V below `pref` from a weak 3/1 diode, so `xmuk` took most of the headroom and pushed `xmu` into its linear region. The up current then falls as `out` rises, while the nmos down source still holds.

## Fix

`xmu` and `xmuk` are 320 µm (20 fingers of 16 µm), which lowers their overdrive, and the reference and copy devices use the same 16 µm fingers so the mirror ratio stays 10:1. The `pcas` diode is 10/1, which sets `pcas` about 0.25 V below `pref` and leaves both up devices saturated at vdd − 0.4 V. The pump bench now measures at 0.4 V, `vmid` and vdd − 0.4 V and prints the worst of the three.

| Run (`pump` bench, schematic, bank extracted) | `phase_error_ps` at 0.4 V | at `vmid` | at vdd − 0.4 V | `spur_dbc` (worst) |
|---|---|---|---|---|
| tt | −9.35 | 15.25 | 33.45 | −81.24 |
| ss | −12.07 | 22.13 | 46.58 | −81.23 |
| ff | −12.13 | 7.63 | 23.85 | −79.96 |
| cold | 15.79 | 40.15 | 55.83 | −81.26 |

The error still grows with `vctrl`, as recorded in `cp-dn-charge-vs-vctrl.md`, and the nominal runs stay within 80 ps at the window's top. Mismatch is not yet covered with margin. Ten samples at ss gave 29.2 to 79.36 ps, all at vdd − 0.4 V but three, with a spread of 17.5 ps (one sigma) at that level. Sample 8 holds 0.64 ps inside the limit, so another draw of ten samples is likely to fail. The spread at the top of the window, not the nominal offset, is what the next change has to reduce.

## Run

`signoff sim signoff/arbona.toml pump --corner C --samples 0` for C in tt, ss, ff and cold, and `signoff sim signoff/arbona.toml pump --corner ss --samples 10`, `spec/pump/*/command.log` of each run's folder.
