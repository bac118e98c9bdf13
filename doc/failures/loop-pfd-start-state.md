# Settling run slipped a cycle from the PFD's start state

The first settling run at tt (behavioural oscillator and divider, PFD, pump, filter and bias on
transistors) pumped `vctrl` from 1.10 V down to 0.24 V within 40 ns and the phase error grew
from 1 ns through a whole reference period before it turned back.

Cause: the PFD has no reset input, and the operating point that ngspice finds at t = 0 left the
fb flip-flop set (`dn` high). The first `ref` edge then only reset the pair, the following `fb`
edge set `dn` again, and the PFD read the 1 ns lag as a 7 ns lead for the rest of the cycle.

Fix: the loop bench starts every closed-loop run with three reference cycles in which `ref`
lags `fb` by 20 ps, so the PFD clears itself whatever its start state, and applies the phase
step (1 ns in the settling run, 50 ps in the ten-cycle run) from the fourth cycle on. Settling
is timed from the step. In the chip the PFD runs on both clocks during the band search while `cal`
holds the pump off, so it has cleared itself before the loop closes.
