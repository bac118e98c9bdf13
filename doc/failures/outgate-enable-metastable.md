# out_gate: a late out_en sample cut the first pulse to 5 %

## What failed

With the mended PFD and pump, the `outgate` bench at ss printed `min_pulse_pct = 4.97`. The
falling-edge stop toggles `out_en` at 17 phases of the clock period, and the toggle that
arrived 0.918 of a period after the gate's clock rose gave a first `clk_out` pulse that
reached only 0.72 V. The run before, on other cells of the pump, had put that toggle at 0.922
and printed 48.0 %.

## Cause

The gate samples the asynchronous `out_en` with two flip-flops on the falling edge of `clk`. A
sample taken close to that edge leaves the first master near its threshold, and the pass-gate
latches with minimum clocked feedback regenerate slowly at ss and 125 °C. A scratch sweep of
`out_gate` alone (ss, 125 °C, 1.71 V, a 4 GHz clock with 30 ps edges, 50 fF load, not kept)
stepped the arrival in 0.125 ps steps near the capture edge. The first pulse fell below 40 %
over about 0.4 ps of arrival, and `engate` came later the closer the sample lay to the edge,
until it met the delayed clock of the AND. The pump change did not cause the window; it moved
one of the bench's toggles into it.

## Fix

A third flip-flop, a copy of the first, sits between the two, so a metastable sample has two
cycles to resolve before the last flip-flop takes it. `out_en` reaches `clk_out` one period
(250 ps) later. In the same sweep the arrival window that gives a first pulse below 40 %
narrowed to about 0.05 ps, and the `outgate` bench printed `min_pulse_pct` 44.81 at ss and
44.13 at cold. A window remains, as it must for any synchroniser of an
asynchronous input, and it is listed on `signoff/pending` as a find. Wider clocked feedback in
the first flip-flop (2 and 1 µm for 0.42 µm) was tried and widened the window to about 2 ps.

## Run

Scratch sweep of `out_gate` at ss (not kept), then `signoff sim signoff/arbona.toml outgate
--corner ss` and `signoff sim signoff/arbona.toml outbuf` on the new cell. The clean-clone CI run of 07d79e7 gave
`min_pulse_pct` 47.32, 44.81, 47.05 and 44.13 at tt, ss, ff and cold.
