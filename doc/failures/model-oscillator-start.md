# Model bench read its oscillator before the varactor gates had settled

## What failed

The model bench's band, tuning and Kvco runs started the tank from `.ic v(tp)=0.6 vdd v(tn)=0.4 vdd` and read the frequency over 22 cycles from 7 ns. In a scratch copy of the CI run's `bands0` deck at tt (band 4, `vctrl` 0.884 V, 5 ps step), the same start gave 4.0028 GHz at 7 to 12.5 ns, 4.0030 GHz at 15 ns and 3.9904 GHz at 140 ns, still falling by 0.05 MHz/ns. Started near its own state, the same oscillator ran at 3.9837 GHz from 5 to 30 ns with no drift. The bench's frequencies were about 18 MHz high, so its lock voltage was about 100 mV low.

## Cause

The `.ic` held 0.36 V across the coil through the DC solution, which released 80 mA into the tank at t = 0 (the loop bench's note on the tank preset kick has the same cause). The tank's common mode then fell from 0.9 V to 0.59 V. The varactor's coupling capacitors keep the charge they took at the DC solution, so every section gate started about 0.3 V low and recovered through its 21 kohm into the ladder taps, whose filter capacitors take over 100 ns to settle.

## Fix

Every oscillator run of the model bench now starts as the loop bench's decks do: the tank is held at its common mode with 0.106 V across the coil (`loop.TANK_PRESET`), and each case starts at the common mode that the case before it measured. The band runs learn it in a first case that is run twice. The tank then reaches its amplitude within 1 ns, and a slower part of about 2 MHz remains, the same for every case (3.9815 to 3.9824 GHz between 1.5 and 4 ns against 3.9837 GHz steady). With that start, the steady run at the lock voltage found by the Kvco pair ran 0.4 MHz from 4.000 GHz, where the old bench's ISF run had been 7.5 MHz off.

## Runs

Scratch copies of the CI run's `bands0` deck at tt: the old start for 30 and 150 ns, a start at the measured common mode with a current kick, and the loop bench's start (3.9837, 3.9840 and 3.9834 GHz after 8 to 10 ns). The bench itself: `signoff sim signoff/arbona.toml model --corner tt`.
