# Output gate: short first pulse at ss 125 °C after the delay stage was resized

## What failed

With the first delay inverter of `out_gate` widened from 2.4/6 µm to 4.5/11 µm (fanout 2.5 down to 1.3), the `outbuf` deck at ss, 125 °C gave `min_pulse_pct = 38.1`. The short pulse was the first one of burst 7, where `out_en` rose at clock phase 0.18. Every duty figure was met (49.3 %).

## Cause

The wider stage shortened the delay from `clk` to `clkd` by about 15 ps (77 to 61 ps at ss, 125 °C, with 40 ps input edges). `engate` still moved about 158 ps after a falling edge of `clk`, so it came 30 ps before `clkd` rose at ss and 25 ps before at `cold` (46 and 39 ps with the old gate). The AND then opened on a rising `clkd`.

## Fix

The first stage is 2.8/7 µm (fanout about 1.6) and the second 4.5/11 µm, which gives back about 8 ps. The master output inverter and the slave pass gate of the second flip-flop are 1.6 times wider, so `engate` moves 12 to 19 ps sooner. With a 40 ps clock edge into the gate alone, `engate` now comes 52 ps before the rise of `clkd` at ss 125 °C, 54 ps at `cold` and 72 ps at tt, and 40 ps after the fall at ff −40 °C (44 ps before). A wider slave output inverter made `engate` later, because it loads the latch node.

## Runs

`signoff sim signoff/arbona.toml outbuf --corner cold` (its row also runs 125 °C, which is ss at 125 °C), schematic cells with the extracted bank, log `build/signoff/sim_cold/spec/outbuf/cold_temp_125/run.log`. The margins come from the scratch deck `build/work/outpath/marg.py` (`out_gate` alone, a step on `out_en`).
