# LDO testbench operating points

## What failed

With lovat_dco as the load, tb/ldo.sp lost its operating point at random taps and corners. At tt the held-ring operating point converged at tap 0 and then failed for the AC analysis that followed (`AC operating point failed`, every node NaN). With KLU the first operating point at tap 0 failed at ss, and `noise` stopped with `Noise simulation is not (yet) supported with 'option KLU'`. An operating point that ngspice started after a transient also gave NaN.

## Cause

Newton from the initial guess fails on this deck. Gmin stepping fails every time, and source stepping then converges on some runs and not on others. KLU takes a different pivot order and failed more often. The DCO's held state and the LDO loop together seem to make the deck hard. We did not find one node to blame.

## Fix

- Every analysis runs with the sparse solver (`.options sparse`). The transients are then about twice as slow (8.1 s against 3.7 s for 5 ns at tt), so the rejection transient runs at the top tap only and over two periods of 10 MHz.
- `rshunt=1e12` puts 1 pS from every node to ground. Every node of this bench carries µA or more (vref comes from a source), so the shunt changes nothing we measure, and it has let source stepping through every time so far. The ladder testbench, whose figures come from pA currents, does not use it.
- Every analysis begins with `reset`, and each tap's reference level and band are set by `alterparam`, so no operating point starts from the state an earlier analysis left behind. Before this, the first operating point after a parse converged and the next one, from its solution, often did not.

The bench runs in 4 to 7 CPU-minutes a corner.

## Still failing

At ss and −40 °C (`--corner ss --temp -40`, build/runs/regulator/ldo-ss-cold) no operating point converges, even from a fresh parse. In a scratch deck (build/runs/regulator/scratch/opcold2.sp) the option `noopiter`, which goes straight to gmin stepping, found it at taps 64 and 127 but not at tap 0. The bench does not carry that option yet, because its figures at tt, ss and ff were taken without it.
