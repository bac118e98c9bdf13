# Two kit model bins leave their valid range at some corners

## What failed

With ngspice's model check on, the operating point of the `vco` deck aborts in two places:

| Corner and temperature | Device | Model bin | Message |
|---|---|---|---|
| tt at 125 °C | `xvco.xbank.xi2p3` (pfet_01v8, w = 4, nf = 4, l = 0.15) | `pshort_model.24` | Vsat at current temperature = −7745 is not positive |
| ff at −40, 27 and 125 °C | `xobuf.xm2` (nfet_01v8_lvt, w = 4, nf = 2, l = 0.15) | `nlowvt_model.24` | Pclm = −0.0755 is not positive |

The tt point at 125 °C is the hot end of the `vco` deck's drift and reach runs. The ff corner is every run of every bench that loads the tank with `out_buf`.

## Cause

Both are kit bins whose fitted parameters turn non-physical at that corner and temperature. signoff runs its decks with `ng_nomodcheck`, so these runs do not stop. They go on with the negative parameter, and nothing in the log says so.

## Fix

The MSB gate driver in `bank` now uses w = 6 (1.5 µm fingers), outside the bin, and the tt operating point at 125 °C passes the check. The `out_buf` pair is not changed yet, because that cell belongs to another part. A finger width outside the bin would avoid it, as it did for the gate driver. Its twin `xm1` has the same geometry and is most likely in the same bin, because the check stops at its first fatal device.

## Runs

`build/work/osc-bench/modchk/m_<corner>_<temp>.sp`, an operating point of the `vco` deck's circuit at each corner and at −40, 27 and 125 °C, run without `ng_nomodcheck`.

## Later check of the out_buf pair

signoff runs ngspice with `ngbehavior=hsa` (its logs open with "Compatibility modes selected: hs a"). An operating point of one `nfet_01v8_lvt` with w = 4, nf = 2, l = 0.15 at ff, −40, 27 and 125 °C, run with that mode and the model check on, passed the check at all three temperatures (310 to 349 µA at 0.8 V gate, 1.0 V drain). The same point without the mode stops on `Pclm = -0.0755`, as in the table above, so the abort in the table came from runs outside signoff's mode, and the `out_buf` pair in signoff's runs is in a bin whose parameters pass the check. The runs are `/work/scratch/bin/b_<w>_<temp>.sp` (without the mode) and `c.sp` (with it).
