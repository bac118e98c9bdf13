# Band step too large for the landing error

## What failed

The first cut's bank stepped 65 MHz near 4 GHz at ss (band 0 at 4.560 GHz and band 15 at 3.566 GHz at `vmid`). Half a step plus one count of the 512-cycle search window (7.8 MHz) is then 40 MHz, against the 36 MHz of the `landing_error` row. The step must stay below about 56 MHz at ss.

## Cause

The step at 4 GHz depends only on the LSB's capacitance, because the total tank capacitance at 4 GHz is fixed by the coil. The LSB was sized at tt, and at ss the MIM grows 17 % (area and perimeter at cap high).

## Fix

Every cell's MIM was made smaller and its switch 16 % narrower. A first cut of 16 % in MIM capacitance left steps of 54 MHz near 4 GHz at ss, and 63 MHz where bit 3 takes over from bits 2 to 0. The carries into bit 2 and bit 3 stepped more than their neighbours because the fixed capacitance of each cell's weak bias devices and gate driver is a larger share of a small cell. The final MIMs are about 25 % (bit 3), 25 % (bit 2), 22 % (bit 1) and 20 % (bit 0) smaller than the first cut's, and the switches are 108, 54, 27 and 13.5 µm. The fixed MIM across the tank went from 7.30 to 7.94 µm a side so the band curve stays centred on the window.

The MSB gate driver's PMOS went from w=4 to w=6 (four fingers). The kit's bin for 3 to 5 µm at l=0.15 has a negative saturation velocity at 125 °C. ngspice stops on it unless model checks are off, as they are under `signoff`.

## Results

`signoff sim signoff/arbona.toml vco`, schematic:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `landing_mhz` | 26.9 | 28.5 | 26.4 | ≤ 36 |
| `f_low_ghz` (band 15 at 0.4 V) | 3.645 | 3.603 | 3.648 | ≤ 3.90 |
| `f_high_ghz` (band 0 at vdd − 0.4 V) | 4.450 | 4.482 | 4.363 | ≥ 4.10 |
| `overlap_mhz` | 104.1 | 76.5 | 118.3 | ≥ 1 |

The bank alone at 4 GHz (AC, drain/source and gate words as in lock) has a Q of 36.5 with word 1000 and 28.5 with word 1111 at ss, and 130 with every cell off at tt.

## Run

Band curves from the scratch band deck and copies of `benches/vco.sp` on the scratch cells in `build/work/osc-design/` (not kept), then `signoff sim signoff/arbona.toml vco --corner tt,ss,ff`. Bank Q from the scratch AC deck `bankq.sp` there.
