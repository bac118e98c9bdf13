# filter: first-cut values cross at 2.6 MHz with 52 degrees

## What failed

The first `pump` bench run at tt, with the first-cut filter (Rz 14.65 kΩ, Cz 27.2 pF, Cp 0.33 pF, R3 12 kΩ, C3 0.40 pF), printed `crossover_mhz = 2.57` and `margin_deg = 51.6`, against 1.5 to 2.5 MHz and at least 55°.

## Cause

The filter was set for the plan's gains: 200 µA from the pump, 145 MHz/V from the oscillator and 0.3 pF of varactor on `vctrl`. The bench measured 0.258 fC/ps at the zero-charge point with the first-cut pump (an effective 258 µA, because the PFD widens the leading pulse by more than the offset near zero), 0.244 fC/ps once the pump's nmos switches were widened, and the oscillator gives 164 MHz/V. The varactor's wells sit on `vctrl`, and their small-signal capacitance at the lock point is 0.73 pF with the four-section varactor and 0.92 pF with the six-section one. The larger gain moves the crossover up, and the larger load on `vctrl` moves the third pole down to meet it.

## Fix

The filter was set again from the bench's own AC run of PFD, pump, filter and varactor at the lock point, with the measured pump gain and 164 MHz/V. The varactor now does most of the work of Cp, so Cp and C3 shrink to 0.2 pF each and R3 to 4.5 kΩ. Rz stays the same `res_high_po` width as the bias block's reference resistor.

| Part | First cut | Now |
|---|---|---|
| Rz | 14.65 kΩ | 10.43 kΩ (w 1.41, l 44.1) |
| Cz | 27.2 pF | 33.1 pF (16 tiles of 32 µm) |
| Cp | 0.33 pF | 0.2 pF |
| R3 | 12 kΩ | 4.5 kΩ (w 1.41, l 18.33) |
| C3 | 0.40 pF | 0.2 pF |

At tt the open loop from the transimpedance, 0.244 fC/ps and 164 MHz/V crosses at 1.98 MHz with 63.6°. With the varactor's load moved from 0.75 to 1.1 pF the margin stays within about 1.5° of that (computed with ideal parts).

## Run

`python3 -m arbona.pump` on the tt header and the working tree's cells (scratch runs `bench_tt1` and `bench_tt2`), and the bench's transimpedance deck alone for the new values. The ss and ff figures are in the pump bench's sign-off run.
