# Tank amplitude across corners

## What failed

The core must hold a differential peak of 1.0 to 1.6 V in every band at every corner. With the new varactor and bank and the first cut's tail, the `vco` deck printed a smallest amplitude of 0.963 V at ss (band 15 at 0.4 V) and a largest of 1.564 V at ff (band 0 at vdd − 0.4 V).

## Cause

The tail current follows the bias reference, which is vdd/3 across a `res_high_po` resistor. At ss the supply is 5 % low and the resistor high and hot, at ff the reverse, so the tail carries 2.06 mA at ss against 3.06 mA at ff. Band 15 also loses more in its switches and in the varactor near 0.4 V than band 0 does near the top of the window. The amplitude spread over bands and corners is therefore 1.6:1, which is exactly the width of the 1.0 to 1.6 V range.

## Fix

The tail mirror went from 1:25 to 1:26.5 (w=424 µm against the 16 µm diode), 2.5 mA at tt and 4.5 mW with the core. The ff amplitude grows less than the ss amplitude, because the ff swing is already close to the supply.

| Attempt | Tail | Smallest at ss (V) | Largest at ff (V) |
|---|---|---|---|
| 1 | 1:25 | 0.963 | 1.564 |
| 2 | 1:26.5 | 0.995 | 1.598 |
| 2, with the bias cell's new tail sink | 1:26.5 | 0.989 | 1.608 |

The design of attempt 2 is in `cells/`. With the bias cell's present tail sink (long devices, filtered gate) it is 1 % short at the bottom of the range, in band 15 at 0.4 V at ss, and 0.5 % over at the top, in band 0 at vdd − 0.4 V at ff. No tail ratio meets both ends. A tail current that does not follow the supply and the resistor corner would leave room for both ends. That is a change of the bias cell's reference, and it also moves the drift, because the amplitude moves the frequency by about 440 MHz/V, so it has not been made here.

## Run

Attempt 1 on a copy of `benches/vco.sp` with the scratch cells in `build/work/osc-design/` (not kept). Attempt 2 from `signoff sim signoff/arbona.toml vco --corner tt,ss,ff`, schematic (`amp_min_v`, `amp_max_v`).
