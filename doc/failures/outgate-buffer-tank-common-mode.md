# out_buf: a band switch cut an output pulse to 33 %, and ss gave no output

## What failed

The first `outgate` run of the MSB band switch at tt (band 0111 to 1000, gate held open) gave a
`clk_out` high time of 83 ps (33 % of the period) and a low time of 661 ps, so two pulses were
missing. The tank itself stayed clean: its half periods stayed within 123 to 128 ps while its
amplitude dipped from 1.32 V to 1.19 V and its common mode fell by 25 mV for about 10 ns. The
buffer's output `bclk` went through pulses of 84 to 168 ps for about 3 ns.

A 12 ns band run at ss (band 0111 at `vmid`) then showed that `bclk` never toggled at all
(0 to 0.06 V), so `clk_out` stood still.

## Cause

The CML pair sat on the tank, whose common mode is now 0.62 V at tt and 0.57 V at ss, well
below the 0.7 to 0.9 V that the buffer was designed for. The tail node was left at 0.18 V at
tt, in triode, so the tank's common mode and amplitude set the tail current, and each
single-ended CML output had a shape that changed with the amplitude. The self-biased inverters
slice each output on its own, so a change of amplitude moved their slicing point by tens of
picoseconds until the 6 ns self-bias caught up. At ss the pair was nearly cut off.

## Fix

1. The tank is AC-coupled into the pair (60 fF a side), and the gates are biased at 1.0 V from
   a divider, so the tail sits at 0.44 V in saturation at any tank common mode. The coupling
   capacitor in series with the gate leaves the tank with about the old load (band 0111 at
   `vmid` reads 5.6 MHz higher at tt).
2. `out` is now driven by two equal inverters, one from each half (`yb`, and `ya` through
   `dummy`). A shift of the slicing point moves the edges of the two halves in opposite
   directions, so the blend keeps the duty cycle. The pmos of both were narrowed to 9.87 um
   to put `clk_out` at 50 % again.

A scratch deck drives `out_buf` and `out_gate` with a 4 GHz tank waveform whose amplitude dips
by 10 % and whose common mode steps by 25 mV at once (`build/work/outgate/buf/step.py`):

| Corner, tank common mode, peak a side | clk_out before the fix (ps) | after the fix (ps) |
|---|---|---|
| tt, 0.618 V, 0.66 V | 71 to 648 | 120 to 131 |
| tt, 0.75 V, 0.8 V | 98 to 150 | 118 to 132 |
| ff, 0.618 V, 0.66 V | 113 to 137 | 124 to 127 |

Band runs at `vmid` with the oscillator: tt gives `clk_out` high times of 124 to 128 ps and ff
124 to 125 ps. At ss the buffer now toggles, but a 30 ns run still gives `bclk` 103 to 146 ps
and `clk_out` lows of 23 to 45 ps, so the output path remains too slow at ss
(`outgate-slow-output.md`).

## Runs

`python3 -m arbona.outgate` pieces at tt in `build/work/outgate/run.tt/switch` (before) and
`run.tt_k70/switch` (after); band runs by `build/work/outgate/bandss2.py` and `bandss3.py`
(schematic).
