# pump: static phase error with mismatch misses 80 ps at cold

## What failed

The mismatch row sampled tt, ss and ff only. Once the locked row listed `cold` as well, the
pump bench's ten samples there gave 25.64 to 91.88 ps, with sample 8 above the 80 ps row and a
spread of 20.4 ps (one sigma). The nominal run at cold gave 15.78, 40.17 and 55.82 ps at 0.4 V,
`vmid` and vdd − 0.4 V, so the error also grew with `vctrl`.

## Cause

Scratch runs at cold (not kept) gave each device's threshold a series source one sigma wide,
one device at a time, and read the net charge per cycle at zero offset at vdd − 0.4 V. Summed
as squares, the terms gave 16.8 ps (one sigma), close to the bench's samples. The PFD's part
was 11.0 ps, led by the minimum-width pmos stacks that raise `qu` and `qd` (`xus2pa`,
`xds2pa`, about 6 ps each, and `xus2pb`, `xds2pb`, about 3.6 ps each). The pump's current
mirrors gave 12.4 ps, led by the pmos copy `xp2` that feeds the dn reference (11 ps).

The growth with `vctrl` is not a DC effect. The up and dn currents matched within 1.2 % at all
three levels. The dump switches turned off on series pairs of 2 µm devices, so at cold a dump
gate took about 0.2 ns to cross its switch's threshold. For that time the out and dump switches
of a source shared its current. The split depends on the switches' region, which follows
`vctrl`: the nmos switches are in triode at 0.4 V and in saturation at vdd − 0.4 V, and the pmos
switches the other way round. The same holds for a gap between the two gates, where the source
node moves and is recharged from `out`.

## Fix

- PFD: the set and reset paths of both flip-flops and their output buffers are wider
  (`xus1na1`, `xus1na2` at 2 µm, `xus2pa`, `xus2pb` at 5.2 µm, `xus2na` at 2 µm, the output
  inverters at twice minimum and the last stages at 3/6 µm, the same on the dn side), and the
  reset driver doubled to carry them. The PFD's part of the spread fell to 3.6 ps in the same
  scratch analysis of the first repair below.
- Pump: the series pairs that turn the dump switches off are 16 µm (`xgudpa`, `xgudpb`,
  `xgddna`, `xgddnb`), and the `pe`/`peb` drivers doubled to carry the larger gates.
- The faster PFD gives a pump gain close to its DC current (0.201 fC/ps at `vmid`, tt, against
  0.247 before, because the old PFD widened the leading pulse by more than the offset). A first
  repair raised Rz by that ratio to 12.79 kΩ and cut Cz to 27.0 pF, which kept the crossover,
  but the `outgate` bench at ss then gave a holdover droop of 21.0 mV against the 20 mV row. In
  a scratch stop deck (not kept) the larger Rz alone added about 3 mV, because the charge of a
  stop spreads back into Cz more slowly. The filter is therefore unchanged, and the up and dn
  sources run 1.2 times their old current instead (`xmu`, `xmuk` 384 µm, `xmd` 240 µm, `xmdk`
  60 µm, 12 times their references, 235 µA at tt), so the gain is back at 0.240 fC/ps at tt.
- With 1.2 times the current, the `outgate` bench at ss gave a holdover droop of 19.74 mV,
  because a stop lets the larger current run for the same time. The missing-reference
  detector's nmos pair (`xmrna`, `xmrnb`) is now 1.3 µm and the stop stack (`xhwna` to `xhwnd`)
  4 µm. At ss the detector now fires 0.33 ns after `dn` rises (0.43 ns before) and the pump
  enable falls 0.55 ns after it (0.70 ns). A scratch stop deck (not kept) then loses 0.096 pC
  at ss, against 0.097 pC with the cells before this issue. The `outgate` bench then gave
  16.41 mV at ss and 15.31 mV at cold.

| `pump` bench, schematic, bank extracted | 0.4 V | `vmid` | vdd − 0.4 V |
|---|---|---|---|
| cold before (705520f) | 15.78 | 40.17 | 55.82 |
| cold after | −8.32 | −8.40 | 0.13 |
| ss after | −10.84 | −12.41 | −5.28 |
| tt after | −9.44 | −13.55 | −10.04 |
| ff after | −10.24 | −16.54 | −14.36 |

With ten samples the worst magnitudes were 33.97 ps at tt, 35.14 at ss, 32.47 at ff and
29.80 at cold, against 91.88 at cold before. The largest term left is `xp2` (13 ps of 16 ps at
cold, vdd − 0.4 V, scratch analysis of the first repair), so a larger copy at higher current is the next lever if
the row needs more room.

## Holdover droop against the cells before

Two clean-clone CI runs on one machine, of 27aa8ae (the cells before this repair, with the same
limits) and of 07d79e7, gave these droops at the flag (`outgate` bench, `droop_mv`):

| CI run | tt | ss | ff | cold |
|---|---|---|---|---|
| 27aa8ae (cells before) | 11.14 | 11.39 | 6.21 | 8.10 |
| 07d79e7 (cells after) | 15.05 | 16.41 | 10.17 | 15.31 |

The `vctrl` waveforms of both runs' `stop_fall` runs were read afterwards (mean over each
reference cycle, and over each tank period near the stop; the waveforms are not kept). Two
parts show:

- The level that the droop is read against was still moving in some runs. Over the three
  reference cycles before the stop, the cycle means of `vctrl` fell 1.06 and 0.87 mV a cycle at
  cold and ss in the run of 27aa8ae, and moved 0.14 and 0.12 mV a cycle in that of 07d79e7. At
  tt the run of 07d79e7 rose 0.76 mV a cycle (27aa8ae 0.15). The bench does not check that the
  loop has settled before the reference stops, so part of each figure is the loop's own
  settling. This is listed as `find-outgate-droop-reference` on `signoff/pending`.
- At ff, where both runs moved under 0.3 mV a cycle, the first fall after the stop was 33.7 mV
  against 29.3 (15 % more, with 1.2 times the current), and the fall then stayed about 4 mV
  larger than the earlier run's until the flag. The cause of that lasting difference was not traced.

## Tried and kept out

Scratch runs at the four corners, nominal, not kept:

- Cross-coupled gate drivers, where each dump gate turns off only after its out gate has
  turned on and the reverse: the error at vdd − 0.4 V grew to 73 ps at tt and 111 ps at ss,
  because the slow three-input gates lengthened the shared-current time.
- The same with two inverters of delay in each cross-coupling: the spread over the window
  fell at cold, but the dump switches stayed on for up to 0.2 ns into each pulse and ss reached
  81 ps.
- Switches at the sources' own nodes with one cascode for each branch: the off branch's
  320 µm pmos cascode let its source node float and recharge from `out`, and the up charge
  per cycle at vdd − 0.4 V came out 28 % above that at 0.4 V at cold.

## Run

Scratch decks made from the pump bench's charge deck (cold, tt, ss and ff headers of the
sign-off runs), not kept. Then `signoff sim signoff/arbona.toml pump --corner cold --samples 10`
at 705520f and `signoff sim signoff/arbona.toml pump` (four corners, ten samples each) on the
mended cells. The clean-clone CI run of 07d79e7 gave the same pump figures.
