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

## Further attempts

We first tried a duty-cycle loop on the blended buffer. An integrator compared the mean of
`bclk` with vdd/2 and moved the bias of `ap` and `an` in opposite directions through 10 kohm.
At ss `bclk` then stopped toggling for several nanoseconds at a time, and its mean swung
between 0.39 and 1.47 V. Pulling the two halves apart made the cross-coupled pair latch, and
because the gain stage slices a partial swing, 20 mV at the slicer input moved the mean of
`bclk` by about 0.5 V. A loop inside `out_buf` cannot see `out_gate` either (the ports are
fixed), and a loop on `clk_out` would wind up while the output is parked.

Next we drove `out` from one slicing path (`xa`, `ya` and the output stage, with neither the
cross-coupled pair nor the blend) behind the single CML stage. A steady tank gave 49 to 55 %
at every corner, but the replay of the ss band switch gave a narrowest `clk_out` high time of
41.1 %, and 35.9 % once the gate was centred. The CML stage does not switch fully in the
cycle where the tank amplitude dips to 87 %, and the change of its single-ended waveform moved
the rising edges of `bclk` 9 ps later and the falling edges 10 ps earlier. The gate at ss then
doubled the error.

## Fix

`out_buf` now has a second CML stage (400 uA, 1.4 kohm loads), so the slicer gets the same
limited waveform at any tank amplitude. Only the a side drives `out`, through the self-biased
inverter `xa`, the gain stage `ya` and the output stage. The b side keeps the same devices as
a load for the CML stage, and the cross-coupled pair and the blend are gone. In `out_gate` the
AND now drives the output stage directly, because at ss every stage stretched a duty error by
about 1.1 to 1.2 times. The delay pair and the AND are about twice as wide, and the AND's pmos
on `engate` is small, since it only holds `gb` high while the output is parked. Every pfet of
both cells is now outside 3 to 5 um.

We measured the gate alone at ss with a 4 GHz pulse input. Moving the input from 45 to 55 %
moved `clk_out` from 20.4 to 57.7 % in the old gate and from 40.6 to 56.1 % in the new one, so
the gate still amplifies a duty error at ss about 1.5 times, and the buffer must deliver close
to 50 %. We did not add a duty-cycle loop, because the open-loop path now stays within 48.9 to
51.4 % at `bclk` and 50.1 to 52.2 % at `clk_out` over the corners and tank amplitudes below,
and a loop could not correct the fast disturbance of a band switch anyway.

The wider AND loads `engate` more, so at ss `engate` now crosses vdd/2 about 40 ps before
`clkd` rises (57 ps in the old gate) and 65 ps before at tt. The `out_en` sweep of the
`outbuf` bench shows no short first or last pulse at any of its 16 arrivals.

| Corner | `clk_out` duty (%) | `bclk` duty (%) | Narrowest pulse, `out_en` sweep (%) | Rise, fall (ps) | Power (mW) |
|---|---|---|---|---|---|
| tt | 51.0 | 50.1 | 48.7 | 29.0, 21.6 | 5.78 |
| ss | 50.5 | 51.4 | 47.6 | 36.0, 28.6 | 4.86 |
| ff | 51.7 | 48.9 | 48.2 | 23.4, 17.3 | 6.77 |

The tank of the ss `outgate` switch run (126 to 187 ns), replayed into `out_buf`, `out_gate`
and 50 fF, gives a narrowest `clk_out` pulse of 45.7 % at ss (a high time of 117 ps one cycle
after the gate step), and 46.3 % at tt and 45.8 % at ff with the same waveform. A steady tank
of 1.0 and 1.6 V differential peak at a common mode of 0.57 or 0.67 V gives 50.1 to 52.2 %.

The power of both cells is 5.78 mW at tt, against about 4.5 mW before. The second CML stage
takes 0.72 mW of it, and `out_gate` alone takes 2.85 mW against its 4 mW budget.

From the operating point, `bclk` is within 1 % of its steady duty cycle after about 8 ns at
ss when the tank starts 0.106 V apart. The `outbuf` bench started its tank 0.4 V apart, which
kicked the tank through the coil and left the input coupling of `out_buf` unbalanced for
about 13 ns, so the bench now uses the loop bench's preset.

At the crossing ff, 125 C, 1.71 V the `outbuf` bench gives 53.7 % with a narrowest pulse of
46.2 %. Still open: at the crossing ss, -40 C, 1.71 V, neither the old nor the new output path
toggles. `bclk` stands still in the `outbuf` bench with the new cells, and in a scratch run
with a sine tank with the old ones. The slicer gets about 0.5 V of swing and has too little
gain there. A larger second-stage swing (2.1 kohm loads) made `bclk` toggle in
a scratch run, but `clk_out` still fell to a 17.7 % low time.

## Runs

`build/work/outgate/bandss3.py` at ss, 60 ns (schematic cells), the scratch deck
`build/work/outgate/buf/step3.py` for the per-stage times and the driver variants, and
`signoff sim signoff/arbona.toml outgate --corner ss` (bank extracted, the rest schematic).
The later attempts and the fix were run with the scratch harness `build/work/outpath/sim.py`
(`out_buf`, `out_gate` and 50 fF from a sine or the replayed tank, schematic), and with
`signoff sim signoff/arbona.toml outbuf` at tt, ss and ff (bank extracted, the rest schematic).
