# pump bench: runs that stop in mismatch samples and on a cold start

## What failed

Four things stopped pump bench runs.

1. With mismatch (seed 3 at tt) every transient stopped with a time step too small after about 0.2 ns, with a different node named each time, and the oscillator deck of the same sample ran for over ten minutes on one 16 ns transient.
2. With the six-section varactor, the operating point of every transient printed `out of range for cosh` in the varactor model before gmin stepping recovered it, and the run was counted as failed.
3. A few mismatch samples (seed 8 at tt, vhi) stopped with a time step too small at a reference edge with `reltol=1e-4`.
4. In ff sample 7 every charge point was +170 to +205 fC, so the curve never crossed zero and the bench exited.

## Cause

1. The kit's tie cell `conb_1` is built from `res_generic_po`, and in that sample its HI output ran to 12 V and drew amperes from the logic supply.
2. From a cold start the Newton steps take the varactor wells far from their final voltage, and the model's cosh term overflows.
3. The tight relative tolerance leaves the solver too little room at a few sharp edges.
4. The operating point of that sample had the fb flip-flop set (`dn` high, `wide` high), the same start state that `loop-pfd-start-state.md` describes, and the PFD then paired each edge with the wrong one.

## Fix

1. The bench makes its logic levels with two kit inverters driven from the supply rails, so no tie cell is used. The loop bench still uses `conb_1`, which is safe while it runs without mismatch.
2. The transient decks hold `vctrl` at its level in the operating point with `.ic`. The AC deck gets its operating point through a choke on the pump output and converges without it.
3. The charge decks run with `trtol=1` and `reltol=2e-4`, and a deck that stops with a time step too small is run again with `reltol=1e-4` and then with the default. The charge per cycle at `reltol=2e-4` is within 1 % of a 2 ps fixed step.
4. The transient decks start both PFD flip-flops reset with `.ic` on `qu` and `qd`. In the chip the PFD has run on both clocks during the band search before the pump is enabled. Sample 7 at ff then gives −16.1 ps at vlo and 0.2 ps at vhi.

## Run

Scratch decks on copies of the tt header with seeds 3 and 8 (`s3quiet.py`, `zeros2.py`), tt, and of the ff header with seed 7, schematic. Sample 7 at ff first failed in `signoff sim signoff/arbona.toml pump --corner tt,ss,ff --samples 10`.
