# divider bench: oscillator start stalls the toggle sweep at ff

## What failed

With the oscillator netlist in the deck, every point of the `f_max_tspc_ghz` sweep restarted the oscillator from `.ic v(tp)=1.1 v(tn)=0.7`. At ff the 6.5 GHz point (maximum step 3.1 ps) stopped 77 ps into the run with "Timestep too small" at `xvco.xvar.xvn1.cg_int1`, so the sweep reported 6.25 GHz for a failure of the simulator, and the ngspice error voided the run.

## Cause

The step from the initial condition is a hard start for the varactor's internal node at the smaller steps that the faster sweep points need. The toggling stage itself was fine at that frequency.

## Fix

The oscillator is now started by a 0.4 pC differential current kick (`ikickp`, `ikickn`, amplitude parameter `kick`). The sweep sets `kick = 0`, so the tank rests at its DC point while only the sweep stage toggles. A scratch copy of the ff deck with the kick off then ran the 6.5, 6.75 and 7.0 GHz points without trouble, each with 10 output edges for 20 clock edges and a full output swing.

## Runs

`signoff sim signoff/arbona.toml divider --corner ff` (failing, oscillator started by `.ic`), then `build/scratch/div/ffcopy/sweep_ff.sp` (the ff deck with the kick off).
