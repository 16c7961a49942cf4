# DCO: operating point with the ring held

## What failed

With en low the DCO should give every deck a plain dc operating point. Three things stood in the way.

| failure | seen in | cause |
|---|---|---|
| no operating point with the regulator in the deck | `tb/loop_tune.sp` at tt, band 0, tap 33 | with the ring stopped, the LDO has no load, and gmin and source stepping both fail on it. A 1 kΩ load on vreg was enough for it to converge |
| vreg falls from 429 mV to 234 mV when the ring starts and takes about 10 ns to come back | the same deck, en rising at 100 ps, 10 kΩ on vreg | the ring's current (5.8 mA) steps onto the LDO's 2 pF output with nothing to carry it until the loop responds |
| the operating point failed at about one vreg in ten, more often with the kit cells' capacitance-only netlists | `opscan.sp` (tb/dco.sp's circuit, 30 values of vreg from 0.35 to 0.60 V, `op` at each) at tt, ss and ff | see below |

The third failure was chaotic. With the kit cells as schematics, 2 of the 30 values at tt found no operating point, and with the capacitance-only netlists that the runner now uses, 9 of 30. At a failing value every iterate went to NaN, and a change of vreg by 30 µV could move a failure to a neighbour. Direct Newton never converged on these decks, and gmin or source stepping found the other points. ngspice gives the BSIM-CMG devices no voltage limiting, so one wild Newton step can take a device out of its model's range.

## Cause

Two parts of the circuit made the wild steps more likely:

- The ring was held by a 4-fin PMOS on ring1 against the leakage of the 1680-fin stage that drives it, and against the shunts that gmin stepping puts on every node. We think that through part of the stepping ring1 was not held, so the five stages formed a closed odd loop whose mid-rail point Newton had to pass through. On the ring alone with ideal sources, this failed at 2 of 30 values, and with a 128-fin hold at none.
- The en line from a kit buffer. With the 128-fin hold, 3 of 30 values still failed at ss and 1 at ff. With en from an ideal source behind 100 Ω, the three that failed at ss converged. A local inverter pair on en did not help (5 of 30 failed at ss).

## Fix

- The hold on ring1 is 128 fins (`Nen_hold`). It adds about 1% to ring1's capacitance. At tt no value of the 30 failed with it.
- A ballast (`Nballast`, 608 fins at l = 40 nm, gate at vreg while en is low) draws about the ring's running current while the ring is held. Its current follows the ring's within 15% from vreg = 0.36 to 0.60 V at tt, ss and ff (`build/runs/dco/iprobe.sp`). The regulator then has its working load at the operating point and when the ring starts. At tt, band 0, tap 33 the frequency is within 0.02% of its late value from 2 ns after release on (dco-startup-drift.md).
- Every deck that holds the DCO sets `optran 1 1 1 20p 20n 2n` in its control section. ngspice then tries the operating point as before, and only where gmin and source stepping fail does it run a 20 ns transient with the supplies ramped over 2 ns. With the ring held, that is a power-up into the same state. The ramp found the three failing points at ss. In the blocks bench it was used in 2 of 12 runs at ss and 5 of 12 at ff, and vreg at the operating point then matched the run at the same tap without the ramp to within 15 µV.

No deck of the DCO uses `uic` or `.ic`. Note that the optran line belongs in the control section, so a whole-chip deck must carry it too, with the `* transient power-up:` line that the runner asks for (op-fallback.md).

## With the gate drivers on vreg

When the band switches, fine capacitors and the enable's series device moved to gate drivers on vreg (dco-supply-direct-path.md), the operating point failed more often in the decks that can't fall back to a transient: an ac or noise run from the transient fallback's end point has no loop gain in the LDO (at tt the held-ring ac run read vdd to vreg at -1.2 dB at 1 MHz from the fallback, against -52.9 dB from a true operating point, on the first cut's DCO). The LDO bench failed at tap 0 at tt, the ripple ac run at tt under both solvers, and the jitter estimate's vreg noise run at ss. Taking out any one of several parts (the band PMOS switches, the fine capacitors, the fine drivers, or the series device's gate driver) made tap 0 and 127 of the LDO bench converge, so no one part was at fault. The series device's gate was the part that closes the ring: from two inverters on vreg it sat part way up while vreg was wrong early in the stepping, and the five stages then had a mid-rail solution to fall into.

The series device's gate driver now takes en inverted by an inverter on vdd, so its NMOS holds the gate at vss with its own gate at vdd while en is low. With that, the LDO bench's tap 0 and 127 converge at tt, and the ripple ac run at the failing point converges under both solvers. A scan of the LDO bench's circuit, op alone at 17 taps in band 0 under the sparse solver, needed the fallback at 1 of 17 taps at tt (tap 24), none at ss and 1 at ff (tap 104), against 1 at tt (tap 104), none at ss and none at ff for the first cut's DCO (build/scratch/opscan.sh). bench/ripple.py runs the ac deck under KLU and then SPARSE, and the runner refuses a run whose operating point came from the fallback (op-fallback.md).
