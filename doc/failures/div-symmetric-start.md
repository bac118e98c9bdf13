# div2_cml: symmetric start never divides

## What failed

With a perfectly balanced clock starting at its common mode, `div2_cml` sat with `op` equal to `on` for the whole transient, and every later stage stayed idle.

## Cause

The state with every differential node at zero is a valid (metastable) solution of a balanced latch loop. The tank drives only the common mode of each latch's outputs, so even an oscillator started from an initial condition does not move the divider off it. The simulator has no noise and no mismatch, while silicon leaves this state within a few cycles.

## Fix

The first fix drew one master load resistor (`xloadm2`) 1 % longer than its partner, so the product netlist carried an offset that only the simulator needed. The cell is now symmetric again, and the symmetry is broken in the benches instead. Every deck that instantiates `div2_cml` presets its master latch outputs, for example

```
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.6}
```

with the instance path of that deck (`v(xpll.xdiv2.mp)` in the loop bench's whole-loop decks). The preset holds only through the DC solution, so the latch starts 0.6 V off balance and the tank's first edges carry it into normal division.

## Runs

Before the first fix, `build/scratch/div/d2.sp` at tt printed a differential swing of about 10 fV at every input frequency.

With the symmetric cell and the preset, every deck of the loop bench and the block decks that holds the cell divides:

| Deck | Check | Result |
|---|---|---|
| `benches/divider.sp` | `signoff sim signoff/arbona.toml divider --corner tt` | `ratio_fb` 32, `ratio_div` 64, tank at 3.9985 GHz |
| `benches/band.sp` | a 14 ns copy of its circuit (`build/work/loop/divcheck.py band tt`) | 44 tank cycles for 22 cycles of `dp - dn`, 0.61 V peak |
| `benches/outbuf.sp` | a 14 ns copy of its circuit (`build/work/loop/divcheck.py outbuf tt`) | 38 tank cycles for 19 cycles of `dp - dn`, 0.59 V peak |
| loop bench, band runs | every run checks tank edges against `dp - dn` edges | divides in every band run at tt and ss |
| loop bench, whole-loop decks | 32 tank cycles in every `fb` period of the kept pre-run | `divider_ratio` 32 at tt and ss |
