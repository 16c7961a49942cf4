# DCO fine bank: thermometer bits on ring1 worth 13% more

## What failed

Once the enable was in the ring, F = 15 to 16 at the 4.0 GHz point at tt was a step of 0.080% of f, about three LSBs, against a limit of 0.05% (`build/runs/dco/fine1516.sp`, 1 ps steps, frequency from 2 to 5 ns).

## Cause

The enable makes the stage that drives ring1 a NAND, with a 1680-fin NMOS in series with the stage's own. Its gate is at vdd, so it is about three times stronger than the stage's device, but ring1 still falls more slowly than the other nodes and a capacitor on it costs more delay. Each thermometer bit was switched on alone at the 4.0 GHz point (`build/runs/dco/bits.sp` at tt, 1 ps steps):

| bit | node | frequency drop (MHz) |
|---|---|---|
| t0, t5 | ring1 | 18.8 |
| t1, t2, t3, t4, t6 | ring2 to ring5 | 16.7 |

t0 is the first bit of the thermometer, so F = 16 was worth 18 LSBs.

## Fix

ring1 now carries no fine bit. The same measure on the other nodes showed smaller differences: against ring3 and ring4, a capacitor is worth 1.3% more on ring2 and 1.9% less on ring5. The binary bits and t4 sit on ring2, t1 and t5 on ring3, t2 and t6 on ring4, and t0 and t3 on ring5, so the 15 binary LSBs weigh a little more than 15 and no thermometer bit weighs more than about 16. A first placement with only b0 and b1 on ring1 gave 0.047% at F = 0 to 1 and 0.048% at F = 15 to 16 at ff, too close to the limit. With the final placement tb/dco.sp gave:

| corner | F = 0 to 1 (% of f) | F = 15 to 16 (% of f) | mean step (% of f) |
|---|---|---|---|
| tt | 0.0261 | 0.0172 | 0.0253 |
| ss | 0.0155 | 0.0071 | 0.0152 |
| ff | 0.0420 | 0.0317 | 0.0404 |

Each row is `.venv/bin/python -m sim.deck tb/dco.sp --corner CORNER --out build/runs/dco/dco-CORNER`.

The series device now has its gate at vreg and twice the fins (dco-supply-direct-path.md). Measured one bit at a time at tt, the thermometer bits on ring2 to ring5 then lie within 0.8% of each other (dco-design.md).
