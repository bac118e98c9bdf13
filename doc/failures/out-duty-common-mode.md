# out_buf: duty cycle fell to 42 % at a low tank common mode

## What failed

With `out_buf` sized for 50 % on the real oscillator at tt, a scratch run drove `out_buf` and `out_gate` from a 4 GHz sine through 250 ohm a side at the corners of the tank range (0.7 to 0.9 V common mode, 0.5 to 0.8 V peak a side). At 0.7 V and 0.5 V peak the duty cycle at `clk_out` was 42.2 % (46.4 % at the buffer output), below the 45 % bound.

## Cause

At 0.7 V the tail node sits near 0.25 V when the inputs cross, and the 16/0.5 um tail was close to triode. The CML swing dropped from 0.7 V to 0.53 V and the buffer output edges slowed from 30 ps to 42 ps. Each side is AC-coupled into its own self-biased inverter, which slices at the waveform's mean, so unequal CML edges move the crossing. The gate chain was balanced for one edge rate and added 4 % more.

## Fix

The mirror diode and the tail were doubled in width at the same 8:1 ratio (4/0.5 um and 32/0.5 um), which lowers the tail's saturation voltage, and the input pair went from 3 to 4 um. All stages were then balanced again on the oscillator. The same scratch run now gives:

| Common mode (V) | Peak a side (V) | clk_out duty (%) | out_buf duty (%) |
|---|---|---|---|
| 0.7 | 0.5 | 48.8 | 49.4 |
| 0.7 | 0.8 | 52.8 | 51.6 |
| 0.9 | 0.5 | 49.0 | 49.2 |
| 0.9 | 0.8 | 51.7 | 51.0 |

Note that the cross-coupled pair between `ya` and `yb` cannot simply be made stronger to tighten this. At 0.5/2.6 um it latches and the buffer stops toggling. The ss and ff corners have not been run.

## Run

Scratch transient at tt (plain ngspice with the sign-off `.spiceinit`), sine drive, 8 pulses averaged after 4 ns.
