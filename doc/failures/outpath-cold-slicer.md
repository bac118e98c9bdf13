# Output path: no clock at the cold corner, a long duty cycle at tt −40 °C

## What failed

At `cold` (ss, −40 °C, 1.71 V) `out_buf` gave no clock. Its second CML stage swings ±0.59 V, the slicer input about 0.55 V peak to peak, and the self-biased inverter `xa` then gained about 1.1 at 4 GHz. `bclk` stood between 0.0 and 0.52 V. At tt, −40 °C and 1.71 V the path ran, but `clk_out` was high for 61.1 % of the period and its narrowest pulse in the `out_en` sweep was 38.3 %. There `out_buf` gave 53.4 % and `out_gate` added 7.7 points.

## Cause

The slicer, gain and output stages were standard devices. At the slow process and −40 °C their thresholds add up to about 1.4 V, so at the trip point of a self-biased inverter on 1.71 V each device has about 0.15 V of overdrive and the stage has no gain at 4 GHz. The pfet is the weaker one there, so any stage that still switches stretches its low time.

In `out_gate` the first delay inverter had a fanout of 2.5 and the second one of about 1. With a clean 50 % clock of 40 ps edges the gate alone gave 55.1 % at `cold`, 53.7 % at tt −40 °C and 48.3 % at ss 125 °C. The weak pfet slowed the rising edge of `clkdb` far more than the lightly loaded second stage could cancel, and the NAND and driver pair did not cancel it either.

## Fix

The slicer and gain stages of `out_buf` (and their dummies) now use `nfet_01v8_lvt` and `pfet_01v8_lvt` (length 0.35 µm, the kit's minimum for that device), with p/n 2.9 and 2.8. The output stage keeps a standard pfet (17.2 µm) over an lvt nfet (6 µm), because an lvt pfet there pulled `bclk` high and stopped it at ss. The input stages, and so the load on the tank, are unchanged.

In `out_gate` both delay inverters now have a fanout near 1.5 (2.8/7 µm and 4.5/11 µm), so each one slows one edge at −40 °C and the two cancel. The gate alone then gives 47.0 to 51.7 % over the same six cases. The smaller first-stage fanout shortened the delay to `clkd` by about 15 ps, which brought `engate` too close to the rising edge of `clkd` at ss (see `outpath-enable-margin.md`), so the master output and slave pass gate of the second flip-flop are 1.6 times wider.

With a sine tank (0.8 to 1.7 V differential peak) the scratch harness gives `clk_out` 48.1 to 50.8 % at tt, ss and ff at both temperature ends and at both supply ends. The `outbuf` deck gives the figures below (schematic cells, extracted bank, cells of 848dc7b). The ss corner runs at 1.71 V with resistors and capacitors high, so ss at −40 °C is the `cold` corner itself and ss at 125 °C is the second run of `--corner cold`.

| Corner | Temperature | Supply | `duty_pct` | `duty_buf_pct` | `min_pulse_pct` | Rise, fall (ps) | `p_out_mw` |
|---|---|---|---|---|---|---|---|
| cold (ss) | −40 °C | 1.71 V | 50.99 | 50.77 | 48.72 | 36.4, 23.4 | 4.75 |
| ss | 125 °C | 1.71 V | 50.30 | 52.67 | 47.08 | 36.1, 28.8 | 5.01 |
| tt | −40 °C | 1.71 V | 48.55 | 49.06 | 48.14 | 31.6, 21.3 | 5.22 |
| tt | 27 °C | 1.8 V | 49.63 | 50.60 | 49.31 | 29.0, 21.6 | 6.09 |
| tt | −40 °C | 1.8 V | 48.44 | 48.85 | 48.21 | 28.6, 19.8 | 5.95 |
| tt | 125 °C | 1.8 V | 50.83 | 52.59 | 48.96 | 30.2, 24.4 | 6.31 |
| ff | −40 °C | 1.89 V | 47.81 | 47.00 | 47.69 | 23.6, 17.3 | 7.32 |
| ff | 125 °C | 1.89 V | 49.35 | 50.70 | 49.17 | 26.5, 20.9 | 7.90 |
| ff | 125 °C | 1.71 V | 48.99 | 50.93 | 48.75 | 29.4, 23.0 | 6.16 |

Every run found 64 edges of `clk_out` and of `bclk` in the open window. The same deck with the standard-device cells of 5190a19 found 0 edges of both at `cold`, −40 °C, and printed `duty_pct = 0`, so the lvt stages stay.

## Runs

`signoff sim signoff/arbona.toml outbuf --corner tt --at temp=-40 --at vdd=1.71` with the cells of 5190a19, unchanged since 7853ec3, for the failure. For the fix, `signoff sim signoff/arbona.toml outbuf` with `--corner cold`, `--corner tt` and `--corner ff` (the row runs each at −40 and 125 °C) and with `--corner tt --at temp=-40 --at vdd=1.71`, `--corner tt --at temp=27` and `--corner ff --at temp=125 --at vdd=1.71`, and the scratch harness `build/work/outpath/sim.py` (`out_buf`, `out_gate` and 50 fF from a sine tank through 200 Ω, with the `bias` cell).
