# bias: NMOS with nf = 2 at w = 4, l = 1 stops the simulator

## What failed

The first bias netlist drew the 20 µA NMOS diode of the VCO tail mirror as `w=4 l=1 nf=2`. ngspice stopped before the operating point with `Fatal: Dsub = -0.197221 is negative` on that device. A second trial, `w=6 l=1 nf=2`, failed the same way with a negative `Vsat` and `Pclm`.

## Cause

The kit's binned NMOS model picks a bin from the finger geometry, and for these sizes it lands on parameters that BSIM4 rejects. The same devices with nf = 1, and `w=10 l=1 nf=5` or `w=20 l=1 nf=5`, simulate normally.

## Fix

The diode is one finger of `w=4 l=1`, and the 100 µA sink is `w=20 l=1 nf=5` (fingers of 4/1, the same as the diode).

## Run

Scratch deck `tbias.sp` in the pump scratch folder, tt, schematic, and a short operating-point sweep of NMOS and PMOS sizes with and without fingers.
