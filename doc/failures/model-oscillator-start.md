# Model bench read its oscillator before the varactor gates had settled

## What failed

The model bench's band, tuning and Kvco runs started the tank from `.ic v(tp)=0.6 vdd v(tn)=0.4 vdd` and read the frequency over 22 cycles from 7 ns. In a scratch copy of the CI run's `bands0` deck at tt (band 4, `vctrl` 0.884 V, 5 ps step), the same start gave 4.0028 GHz at 7 to 12.5 ns, 4.0030 GHz at 15 ns and 3.9904 GHz at 140 ns, still falling by 0.05 MHz/ns. Started near its own state, the same oscillator ran at 3.9837 GHz from 5 to 30 ns with no drift. The bench's frequencies were about 18 MHz high at tt, so its lock voltage was about 100 mV low. At the cold corner (band 4, `vctrl` 0.855 V) the old start read about 4.027 GHz over its window and the oscillator settles at 4.019 GHz, while the old band curve stood 32 to 51 MHz above the new one.

## Cause

The `.ic` held 0.36 V across the coil through the DC solution, which released 80 mA into the tank at t = 0 (the loop bench's note on the tank preset kick has the same cause). The tank's common mode then fell from 0.9 V to 0.59 V. The varactor's coupling capacitors keep the charge they took at the DC solution, so every section gate started about 0.3 V low and recovered through its 21 kohm into the ladder taps, whose filter capacitors take over 100 ns to settle.

A first fix started the tank as the loop bench does, at its measured common mode with 0.106 V across the coil. That held at tt, but at the cold corner the tail node started 50 mV above its level in oscillation. The amplitude then fell from 1.34 V to 1.26 V with a time constant near 3 ns, and the frequency rose by 37 MHz over 15 ns, because there it moves by about 400 MHz per volt of amplitude.

## Fix

Every oscillator run of the model bench now starts from the state that the case before it ended in: the tank's common mode and the tail node are held at their measured means through the DC solution, and the coil's preset is scaled by the ratio of the amplitude at the end of the case to that at its start. The band curve runs all 16 bands in one deck, after a first case of 10 ns that learns the start from a guess. The tank is then within 0.2 % of its amplitude from the first cycles. A slower part of 3 to 5 MHz remains, the same sign and size for every case, from the varactor gates' charge (band 4 at vmid: 3.9918 GHz against about 3.987 GHz steady at tt, 4.0223 against 4.0190 GHz at cold).

## Runs

Scratch copies of the CI run's `bands0` deck at tt: the old start for 30 and 150 ns, a start at the measured common mode with a current kick, and the loop bench's start (3.9837, 3.9840 and 3.9834 GHz after 8 to 10 ns). The cold corner: the old start for 40 ns and the loop bench's start for 30 ns, from the bench's cold `bands0` deck. The bench itself: `signoff sim signoff/arbona.toml model --corner tt` and `--corner cold`.
