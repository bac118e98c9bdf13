# VCO bench holds the off-cell terminals at the first bank's level

## What failed

The `vco` deck starts each run with the off-cell terminals offset so that their mean lands at vdd − 0.125 V (1.675 V at tt). That is where the first bank's weak pull-ups, whose source was vdd, let the terminals settle. The bank has since taken its off-state bias from `voff`, a divider at vdd/2, and an off terminal now settles within about 15 mV of it (`bank-off-state-bias.md`). In the `stress` deck, which starts the terminals near `voff`, the mean of `dp3` in band 0 stays between 0.71 and 0.81 V over 60 ns (tt, −40 °C, scratch runs of the deck with a 60 ns run at vdd − 0.4 V).

In the `vco` deck the weak pull-ups therefore pull every off terminal down during each run, and the next run's offset puts it back. This is the likely reason that the amplitude still rises by 0.2 to 1 mV over each count at tt, and the band curves are measured with the off cells' switch junctions at 1.675 V instead of about 0.9 V.

## Cause

The target `doff` in `benches/vco.sp` was not changed when the bank's off-state bias moved to `voff`.

## Fix

Not applied. Moving the target to the settled level changes the measured band curves, by an amount not yet known (`exp_b3.sp` in `vco-bench-start-state.md` gave 4 MHz for 0.54 V on the MSB terminals alone), so it needs its own run at every corner against the rows' margins. The next step is one run of the deck at tt with `doff` at the mean of `voff` over the swing, compared band by band with the present figures.
