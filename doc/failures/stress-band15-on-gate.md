# On switch gate to terminal just over the rating at ff

## What failed

After the core, varactor and bank mends were merged, the `stress` deck at ff gave `peak_v` of 1.955 V at −40 °C and 1.957 V at 125 °C against the 1.95 V of `device_voltage` (`signoff sim signoff/arbona.toml stress --corner ff`, schematics with the bank extracted, commit a8d093c). The bank branch alone had given 1.938 and 1.927 V there. Every other figure of the deck was met: `forward_v` 0.080 V and `varactor_v` 1.826 V.

## Cause

The worst device is an on switch in band 15. Its gate stands at vdd (1.89 V) while its terminals, held at ground only by the weak on-state pull-downs, follow the tank's common-mode swing through the MIMs and dip 66 to 80 mV below ground. The figure barely moves with temperature although the amplitude falls from 1.40 to 1.24 V, so it is the common-mode part of the swing and not the differential amplitude that sets it. The low-threshold NMOS pair of the mended core moves the tank's common mode and its second harmonic, which raised the dip by about 20 mV.

## Fix

Not made yet. Two ways are open: hold an on cell's terminals a little above ground (a weak pull-down to a small positive level), or drive the switch gates from a level a little below vdd. Each costs some on-resistance, so `bank_q` at ss (27.6 against 25) must be checked with it. The row stands on `signoff/pending` with its figures.
