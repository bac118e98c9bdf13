# Settling run slipped a cycle from the PFD's start state

The first settling run at tt (behavioural oscillator and divider, PFD, pump, filter and bias on
transistors) pumped `vctrl` from 1.10 V down to 0.24 V within 40 ns and the phase error grew
from 1 ns through a whole reference period before it turned back.

Cause: the PFD has no reset input, and the operating point that ngspice finds at t = 0 left the
fb flip-flop set (`dn` high). The first `ref` edge then only reset the pair, the following `fb`
edge set `dn` again, and the PFD read the 1 ns lag as a 7 ns lead for the rest of the cycle.

Fix: the loop bench keeps `cp_en` low (through a kit buffer) until the PFD has seen a pair of
edges, and places the reference edges on the `fb` edges until the phase step. The PFD clears
itself on that first pair whatever its start state, and nothing is pumped before the step. The
settling run enables the pump 2 ns after its first reference edge and steps by 1 ns from the
fourth cycle on; the ten-cycle run enables it half a cycle before the first 50 ps edge.
Settling is timed from the step. In the chip the PFD runs on both clocks during the band search
while `cal` holds the pump off, so it has cleared itself before the loop closes.
