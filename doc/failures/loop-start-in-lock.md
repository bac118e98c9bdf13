# Ten-cycle run could not be started exactly in lock

The first ten-cycle runs at tt started with the reference 50 ps ahead of `fb` but read an
initial error of −372 ps, and later runs showed `vctrl` moving by up to 40 mV during the
first 40 ns with the pump disabled. The secant search for the lock point then saw the
frequency fall as the preset `vctrl` rose.

Cause: two things. The reference edges were placed from a pre-run whose tank was preset
with a slightly different common mode, so the dividers started in another phase. And the
oscillator's start-up moves `vctrl` by itself: the varactor wells sit on `vctrl`, and while the
tank amplitude and the bias settle, charge flows through the varactors into the 0.4 pF on
`vctrl` and relaxes through R3 and Rz into Cz over tens of nanoseconds.

Fix: the pre-run is now the ten-cycle deck itself with the pump never enabled, from exactly
the same start (the same presets, the same tank common mode), so the two runs are the same
circuit until the pump is enabled half a cycle before the first offset edge. Its `fb` edges
place the reference edges, and its phase error at the tenth edge is what the error would have
been without the loop. The loop bench reports the correction against that free-running error,
so the slow start-up drift of `vctrl` cancels. The lock point is searched on the frequency over
the same ten cycles, and every pre-run starts from one tank preset (common mode vdd/3): at tt a
preset common mode of 0.9 V in place of 0.6 V moved the frequency over those cycles by 16 MHz,
most likely because the bank's weak bias nodes recover slowly from the start-up (the bandswitch
deck shows the tank still 22 MHz low 80 ns after a drain/source release); this was not isolated.
With that, the second pre-run landed within 0.05 MHz of 4.000 GHz at tt, ss and ff.

The tank preset has since been made gentler and takes its common mode from the band run, and the ten cycles now start at the first `fb` edge after 12 ns (`loop-tank-preset-kick.md`).
