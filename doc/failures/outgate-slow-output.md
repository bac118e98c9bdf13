# Output path too slow at ss: clk_out low time 28 %

## What failed

With the AC-coupled `out_buf` (`outgate-buffer-tank-common-mode.md`), a 60 ns band run at ss
(band 0111 at `vmid`, tank 1.12 V differential peak at a 0.57 V common mode) settles with
`bclk` high for 143 ps and low for 107 ps, and `clk_out` high for 178 ps and low for 71 ps
(28 % of the period). `clk_out` falls only to 0.47 V. At tt and ff the same run gives 49 to
51 %.

The `outgate` bench at ss then printed `min_pulse_pct = 1.08`. The band switch (0101 to
1000, gate held open) left a low time of 2.7 ps at 153.5 ns, about 2 ns after every gate of the
bank changed, where the tank's amplitude dips. Every other run gave 7.3 % at 24 ns, 3 ns after
the handover, because the buffer's self-bias is still settling at ss there, and about 30 %
once it has settled (30 to 60 ns into the runs).

## Cause

Every stage is balanced at tt, and at ss (125 C, 1.71 V) each one is about 1.7 times slower.
The nodes no longer reach the rails within a half period, so each stage slices a partial
swing, and the unequal rise and fall of the NAND stack and the final driver add up:

| Node | High time at ss (ps) |
|---|---|
| `xa` (self-biased inverter) | 142 |
| `ya` (gain stage) | 153 |
| `bclk` (blended output of `out_buf`) | 143 |
| `d1` in `out_gate` | 151 |
| `clk_out` | 178 |

Widening the gate's driver chain alone (final stage 2x, second 1.5x, first 1.2x) made it worse
(36 ps low), because each stage then loads the one before it more.

## Fix

Not made. The output path needs its stages sized for ss at 4 GHz, most likely a lower fanout
in `out_gate` with a duty-cycle correction loop around `out_buf` and `out_gate` that compares
the mean of `clk_out` with vdd/2, so the balance no longer depends on the corner.
`output_pulse` stays open at ss.

## Runs

`build/work/outgate/bandss3.py` at ss, 60 ns (schematic cells), the scratch deck
`build/work/outgate/buf/step3.py` for the per-stage times and the driver variants, and
`signoff sim signoff/arbona.toml outgate --corner ss` (bank extracted, the rest schematic).
