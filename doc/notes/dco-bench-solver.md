# DCO bench: slow runs with the SPARSE solver

## What failed

The first DCO bench took about 110 s per simulated nanosecond at ss. ngspice needed about 20 Newton iterations per time point, against 3 for the DCO alone.

## Cause

The slowdown came with the kit buffers on the control lines. One to seven buffers ran normally, ten or more brought the iteration count up by a factor of six, and with KLU the same deck took 3 iterations per point. This points at pivoting in the SPARSE solver on a matrix that mixes the kit cells' attofarad parasitics with the ring's 0.5 pF nodes, and not at the circuit.

## Fix

tb/dco.sp sets `.options klu`. The deck now runs at about 0.2 simulated ns per CPU second with 119 BSIM-CMG devices (37 in the DCO, 78 in the 13 buffers, 4 in the load). Note that .noise on this circuit must still use SPARSE.
