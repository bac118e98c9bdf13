# cp: static phase error grows with vctrl

## What failed

The `pump` bench at ss printed `phase_error_ps = 40.61`, at vhi. The charge per cycle at zero offset fell steadily as the output rose, from −3.0 fC at vlo to −8.1 fC at vhi (ss) and from −2.4 to −6.1 fC at tt, so the zero-charge point moved from 15 to 41 ps (ss) across the window. The limit is 80 ps, and the mismatch run adds a spread of about 16 ps (one sigma) on top.

## Cause

The DC currents match within 2.5 % at every level, so the extra dn charge comes from the switching. The nmos steering switches carry 200 µA with their gates at vdd, and their drop grows from 0.05 V at vlo to 0.29 V at vhi as their gate drive falls. Their turn-on then comes later on the gate edge at vhi, and the dn source node moves further while the out and dump switches hand over. The gate drivers also turned the dn dump switch off about 30 ps before the dn out switch came on, so the dn source node was pulled down in the gap and recharged from the output.

## Fix

The nmos switches are 12 µm wide (6 µm before), and the gate driver edge that turns each switch on is the stronger one, so the out and dump switches of a source overlap at both edges. The charge at zero offset became −0.3, −2.7 and −5.3 fC at vlo, vmid and vhi (tt), and −0.9, −3.7 and −6.3 fC at ss. The slope with vctrl is smaller but still there. The effective gain fell from 0.259 to 0.244 fC/ps at tt, and Rz was raised to match.

Two other changes were tried on ten mismatch samples at tt and kept out, because the spread of the zero-charge point at vhi did not shrink: pump mirrors at l = 1 with twice the width and a replica amplifier with four times the area (spread 16 ps before, 16 ps after), and PFD flip-flops and output stages three times as wide (23 ps). Over the same samples the width difference of the up and dn pulses at the PFD outputs varies by about 15 ps (one sigma), while the up and dn currents vary by 4.8 %. Which devices set the pulse difference is not known yet.

## Run

Scratch runs of the bench's charge deck at tt and ss (`split.py`, `zeros2.py`, `corr.py` with seeds 1 to 10), schematic, then `signoff sim signoff/arbona.toml pump --corner tt,ss,ff --samples 10`.
