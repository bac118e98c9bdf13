# Bank switch sequence beyond the device ratings

## What failed

The `bandswitch` bench now prints the largest device voltage (`peak_v`) and junction forward bias (`forward_v`) on the tank and bank nets across each MSB switch. With the controller's sequence (drain/source of the cells turning on pulled low, every gate changed 8 logic cycles later, the cells turning off released one cycle after that) both project rows fail at tt:

| Figure | MSB on (0111 to 1000) | MSB off (1000 to 0111) | Limit |
|---|---|---|---|
| `peak_v` (V) | 2.479 | 2.500 | ≤ 1.95 |
| `forward_v` (V) | 0.708 | 0.722 | ≤ 0.3 |
| `amp_ratio_pct` | 90.2 | 90.0 | ≥ 80 |
| `settle_ns` | 3.5 | 7.2 | ≤ 960 |

At `cold` the same bench gave 2.365 V and 0.689 V (amplitude ratio 84.8 %, settle 13.2 ns).

## Cause

The worst figures come in three phases (largest value in each span, MSB on):

| Span | `peak_v` (V) | `forward_v` (V) |
|---|---|---|
| steady, before the switch (0 to 15 ns) | 1.84 | 0.05 |
| drain/source high, gate low (15 to 143 ns) | 2.19 | 0.39 |
| gate edge to the release (143 to 159 ns) | 2.48 | 0.71 |
| release (159 to 200 ns) | 2.24 | 0.49 |
| after the release (200 to 459 ns) | 1.84 | 0.48 |

A cell that turns on has its terminals pulled from `voff` towards 0 V while its switch is still off, so the tank's swing of about ±0.6 V on each terminal takes them below ground. The weak NMOS then has 2.2 V from gate to drain and the drain junction is forward biased. Both pass their limits within 2 logic cycles of the drain/source edge.

A cell that turns off opens its switch with its terminals at 0 V and its drain/source still high. The swing reappears around 0 V at once, which gives the 2.48 V gate-to-drain on the weak NMOS and 0.71 V of forward bias. After the release the weak PMOS should lift the terminals back to `voff`, but with 0.9 V of gate drive and its well at vdd it supplies very little current, so the terminals stay near 0 V and the forward bias stays at 0.47 V for hundreds of nanoseconds, far beyond the settle wait.

## Trial with a shorter lead

A scratch copy of the bench deck with the drain/source lead cut to one logic cycle (16 ns) was run at tt for the MSB turning on. The MSB then meets both limits on its own nets: its terminals still swing from 0.03 to 1.16 V when its gate rises, the switch turns on hard, and the swing on its terminals collapses to a few tens of millivolts about ground (lowest −0.04 V). The cells turning off (bits 2 to 0) still give 2.48 V and 0.71 V at their gate edge and 0.47 V of forward bias after their release, so the shorter lead alone does not meet the rows.

A second scratch copy also released the cells turning off on the same edge as the gates (`seq2_on.sp`, MSB turning on, 200 ns). The weak NMOS of a cell turning off then has its gate low before the swing returns, and the largest device voltage over the run fell to 1.89 V. The forward bias rose to 0.75 V, because the falling switch gate couples the floating terminals below ground (bit 0 swings from −0.75 to +0.04 V right after the edge) and the weak PMOS lifts them by only about 0.2 V in 170 ns.

| Trial at tt, MSB turning on | `peak_v` (V) | `forward_v` (V) |
|---|---|---|
| bench sequence (lead 8 cycles, release 1 cycle after the gates) | 2.479 | 0.708 |
| lead 1 cycle, release 1 cycle after the gates (`seq1.sp`) | 2.48 | 0.71 |
| lead 1 cycle, release with the gates (`seq2_on.sp`) | 1.89 | 0.75 |

## Fix

Not finished, and both rows stay on `signoff/pending`. The cells turning on need their gate raised while their terminals are at an intermediate level, and the cells turning off need their terminals lifted to that level while the switch is still on, so the swing never returns around 0 V. The sections below show why the present weak devices cannot do either and which cell and sequence can.

With the on-state terminals at `von` (`stress-band15-on-gate.md`) the bench at tt gives `peak_v` 2.426 V, `forward_v` 0.659 V, `amp_ratio_pct` 89.5 % and `settle_ns` 12.8 (`signoff sim signoff/arbona.toml bandswitch --corner tt` on `bankmend2` at 74640e9, bank extracted, cpu_seconds 2738), against 2.495 V, 0.717 V, 90.8 % and 7.7 ns in the CI run of 7faa633.

## Pull-up strength and the level at the gate edges

The weak PMOS cannot lift a released terminal at any size of its kind. A DC run of one device (w = 0.42 µm, l = 2 µm, gate at 0 V, source at vdd/2, well at vdd) into a terminal at 0 V gives 1.0 nA at tt, 6.9 nA at ss, 0.14 nA at ff and 16 pA at cold: vdd/2 of gate drive is below its threshold with the well 0.9 V above its source. A pull-up 20 times stronger of the same kind still gives nanoamperes, so the 0.5 µA read from bit 2's rise in `seq2_on.sp` did not come from it. Other devices into the same terminal at 0 V:

| Pull-up from vdd/2 (µA) | tt | ss | ff | cold |
|---|---|---|---|---|
| PMOS w 0.42, l 2, gate at 0 V (now) | 0.001 | 0.007 | 0.0001 | 0.00002 |
| PMOS w 0.42, l 0.15, gate at 0 V | 1.5 | 1.8 | 2.3 | 0.015 |
| low-threshold PMOS w 0.42, l 0.35, gate at 0 V | 8.2 | 5.3 | 13.9 | 1.9 |
| NMOS w 0.42, l 1, gate at vdd | 51 | 28 | 85 | 51 |

The level of the terminals at each gate edge is bounded from both sides. While a gate at vdd faces a terminal whose switch is off, the terminal must sit at 0.53 V or more at ff, because the swing on it is ±0.59 V and the rating 1.95 V. A switch that is on with its terminals well above ground is half on. The MSB cell alone (MIMs and switch, gate at vdd, AC at 4 GHz, schematic) has this Q against its terminal level:

| Terminal level (V) | 0 | 0.3 | 0.5 | 0.6 | 0.7 | 0.9 |
|---|---|---|---|---|---|---|
| tt | 33.5 | 26.9 | 20.6 | 16.8 | 12.6 | 3.5 |
| ss | 20.3 | 19.6 | 18.3 | 16.9 | 15.1 | 10.9 |
| ff | 68.7 | 57.6 | 46.7 | 40.0 | 32.3 | 13.7 |
| cold | 32.0 | 23.3 | 15.5 | 10.8 | 5.9 | 1.7 |

So both gate edges of a switching cell must come with its terminals near 0.5 to 0.6 V, and the terminals must reach `von` soon after a rising edge. The unsequenced switch raises a gate with its terminals at vdd/2, the last column. A weak pull-down that runs for a fixed lead cannot meet this, since it is faster at ff and so lands lower there and higher at cold, the reverse of what the two bounds ask for.

## Next step

A level between the rails is best set by two devices of one type working against each other. An NMOS from vdd/2 with its gate at vdd against an NMOS to `von` with its gate at vdd settles at 0.60 V at tt, 0.58 V at ss, 0.63 V at ff and 0.54 V at cold (l = 2 against l = 8 µm, w = 0.42 µm, DC), which moves the right way at both ends. A PMOS from vdd against an NMOS to `von` moves too far (0.51 V at cold to 1.16 V at ss for l = 1 against l = 4 µm).

This leads to a cell with one NMOS push-pull pair on each terminal driven from the gate word (pull-up on `gb`, pull-down on `sg`) and one driven from the drain/source word (pull-up on an inverted `ds`, pull-down on `ds`). Where the two words agree the terminal goes to `voff` or `von`, and where they differ it settles near 0.6 V. The controller then changes the drain/source word first in both directions and the gate word `DS_LEAD` cycles later, so every gate edge finds its terminals at the intermediate level. The logic bench's rule that a drain/source never falls under a high gate becomes the rule that a gate follows its own drain/source by at least `DS_LEAD` cycles, and `benches/bandswitch.sp` moves its release to the drain/source edge. The fight draws 2.5 to 8 µA a terminal from `voff` into `von` (l = 2 against l = 8 µm), and up to six terminals change at once, so `voff` and `von` need a stiffer source than the 28 µA divider or the devices must be longer, with a longer lead. Each terminal moves about 0.5 V on 0.45 pF, which at 3 µA takes about 75 ns (five logic cycles).

## Trial of that cell

A scratch copy of the bench deck at tt ran that cell as a schematic (pull-ups w = 0.42, l = 2 µm from `voff` on `gb` and on an inverted `ds`, pull-downs w = 0.42, l = 8 µm to `von` on `sg` and on `ds`), with `voff` and `von` from ideal sources at 0.5 and 0.048 vdd, every drain/source edge at 15 ns and every gate edge 80 ns (five logic cycles) later:

| Trial at tt | `peak_v` (V) | `forward_v` (V) | `amp_ratio` (%) |
|---|---|---|---|
| MSB turning on (`pp_on.sp`) | 1.895 | 0.200 | 84.0 |
| MSB turning off (`pp_off.sp`) | 2.049 | 0.302 | 86.1 |

Turning on meets all three rows. Over the lead the MSB's terminals fall from a mean of about 0.95 V to 0.78 V (swing 0.29 to 1.36 V with the switch off), and after the gate edge they reach `von` (87 mV) in about 80 ns. The largest forward bias (0.20 V) is on bit 0 as its drain/source falls. An off cell's terminals settle at a mean of about 1.2 V (swing 0.69 to 1.81 V), not at `voff`, because the NMOS pull-ups conduct harder on the troughs of the swing. That is close to the 1.36 V bound of the off-state bias and must be checked at ff. Turning off, the MSB's terminals are lifted to about 0.6 V during the lead, but the falling gate dumps the switch's channel and overlap charge into them, and they swing down to −0.30 V in the first cycles after the edge. That charge is about 0.1 pC a terminal for the MSB (0.23 V on 0.45 pF), so the cell needs a charge of the opposite sign at the same edge. A third copy of the deck (`pc_off.sp`) added an ideal capacitor from `gb` to each terminal, 45 fF for the MSB and halved for each lower bit, and the MSB then turned off with `peak_v` 1.844 V, `forward_v` 0.061 V and `amp_ratio` 84.8 %. With the same capacitors the MSB turned on (`pc_on.sp`) with 1.884 V, 0.183 V and 88.9 %, so both switches meet the three rows at tt in this form. The same two decks at ff (`pcff_on.sp`, `pcff_off.sp`) gave 1.986 and 1.971 V, 0.212 and 0.081 V, and 91.5 and 91.3 %, so at ff the largest device voltage is still 21 to 36 mV over its rating and the levels need trimming there. Those capacitors load an off cell's terminals, and the band 0111 came out 28 MHz lower, so they must be drawn as part of the cell and the band ends checked again with the `vco` bench. What is left to do is the drawn cell (an inverter on `ds`, four NMOS and two capacitors a terminal), a source for `voff` and `von` that holds them against the fight current, the sequencer and the logic bench's rule, the bench deck's edge times, and the runs at ff and cold.

## Trial of a stacked push-pull cell

A second set of scratch trials (schematic decks on the bench's corner headers and cells, the bank replaced, plain ngspice, not the bench through signoff and not the extracted bank) ran the cell above at all four corners and changed it until the MSB met the three rows both ways. The proposed form failed at ff (2.013 V turning off, 0.197 V forward bias turning on) for three reasons, each mended as follows:

- A long device whose gate moves (w 0.42, l 8) dumps about 17 fC of channel charge into a terminal, 0.25 V on bit 0, at every drain/source edge. Each terminal now has one long pull-up (l 2) and one long pull-down (l 8) with their gates at vdd, switched from `voff` and to `von` by four minimum NMOS on `gb`, `dsb`, `sg` and `ds`.
- A fast falling switch gate leaves each terminal with the tank's differential voltage of that instant as an offset, so dp and dn split by up to 0.5 V and one went 0.12 to 0.16 V below ground at ff. The driver's NMOS now discharges the switch gate through 3, 6, 12 and 24 kΩ (MSB to bit 0), so the switch opens over a few tank cycles. A long driver NMOS instead coupled `gb` into the gate and overshot vdd (2.084 V).
- The gate-word capacitor is 45, 22.5, 18 and 9 fF (bits 1 and 0 need more than binary), and 3 fF from `dsb` to each terminal cancels the long pull-down's charge when a released cell's `ds` rises.

Both directions change the drain/source word first and the gate word 5 logic cycles (80 ns) later, with no separate release. During the lead all eight terminals fight from `voff` into `von` (35 µA at tt, 60 µA at ff), which the 28 µA divider cannot hold (`voff` fell to 0.37 V and `von` rose to 0.57 V at ff, 2.055 V). With the divider's three resistors each ten in parallel (about 280 µA):

| Corner | Switch | `peak_v` (V) | `forward_v` (V) | `amp_ratio` (%) | Settle from the gate edge (ns) |
|---|---|---|---|---|---|
| tt | MSB on | 1.816 | 0.027 | 89.1 | 65 |
| tt | MSB off | 1.787 | 0.027 | 88.9 | 10 |
| ss | MSB on | 1.705 | below 0 | 86.4 | 150 |
| ss | MSB off | 1.708 | below 0 | 82.0 | 25 |
| ff | MSB on | 1.926 | 0.041 | 92.1 | 4 |
| ff | MSB off | 1.911 | 0.041 | 92.9 | 4 |
| cold | MSB on | 1.718 | 0.014 | 85.5 | 39 |
| cold | MSB off | 1.807 | 0.014 | 83.5 | 114 |

Settle is read against 300 ns steady runs in the new band, which still drift 1 to 3 MHz, so it carries about that uncertainty. Off terminals settle at 1.03 to 1.25 V (the NMOS pull-up conducts harder on the swing's troughs) and on terminals at 0.08 to 0.10 V. The 1.807 V at cold is a floating mid node's start in the deck; from 18 ns on the run's largest figure is 1.699 V.

The off level leaves too little room in band 0 at ff: a steady run there at vdd − 0.4 V gave 1.949 V over its last 100 ns. With `voff` at 0.45 vdd (ideal sources) the off level falls to 1.14 V, band 0 at ff gives 1.803 V, and the switch still meets the three rows at tt, ff and cold both ways and at ss turning off (ss turning on was not run at that ratio). The MSB cell alone keeps its on-state Q at ss (20.76 before and after, schematic), and the added capacitors move band 0111 down 33.9 MHz and band 1000 down 40.7 MHz at tt, so the `vco` bench's coverage and landing error must be run again.

The stacked cell was then built, and on the bank alone and in the whole oscillator it showed two more faults of its NMOS bias devices (a gate at vdd over a terminal that dips below ground, and an off level rectified above `voff` with a slow frequency tail). The built cell therefore has a resistor pull-up and a series pull-down stack instead (`doc/failures/bank-nmos-bias-levels.md`). The sequence above (drain/source word first both ways, gate word 5 cycles later, no release step) was kept, with the falling gates one cycle before the rising ones (`doc/failures/outgate-switch-pulse-cold.md`), and `bank_lead_level` was replaced by `bank_sequence_peak` and `bank_sequence_forward` on the `bankseq` deck, which switch every cell both ways.

## Run

`signoff sim signoff/arbona.toml bandswitch --corner tt` and `--corner cold` on the branch `bank` at 83d62c6 (bench_seconds 1659 and 1614, cpu_seconds 2399 and 2348 on a shared machine), and the scratch decks `seq1.sp` (the bench's `msb_on_sequenced` deck at tt with `t_lead=16n`, 260 ns) and `seq2_on.sp` (the same with `t_cycle=0n`, 200 ns), run with plain ngspice on the bench's tt header and cells.

The pull-up currents, the Q against terminal level and the intermediate levels are DC and AC runs of single devices and of the MSB cell in `/work/scratch/bankmend2` (`pu.sp`, `qlevel.sp`, `fight2.sp`, `fight3.sp`), and the trials of the push-pull cell are `pp/pp_on.sp`, `pp/pp_off.sp`, `pp/pc_off.sp`, `pp/pc_on.sp` and their ff copies there (245 ns each, the CI run's tt cells with the bank replaced) on the corner headers of the CI run of 7faa633, at tt, ss (125 °C), ff (−40 °C) and cold.

The stacked cell's trials are scratch decks in `/work/scratch/pp` (`deck.py`, `measure.py`, `q.py`, runs a to h, w, v45, s and o), on the corner headers and cells written by `signoff sim signoff/arbona.toml bandswitch --corner CORNER` on commit 13d95e6.
