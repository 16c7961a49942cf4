# DCO fine bank: thermometer bit worth less than the binary bits

## What failed

With the control lines driven from kit buffers (BUFx2_ASAP7_75t_L), the fine word was not monotonic at the binary-to-thermometer carry. Going from F = 15 to F = 16 raised the frequency instead of lowering it:

| version of the bank | lsb_boundary_pct (F 15 to 16) | run |
|---|---|---|
| bits weighted by nfin (1, 2, 4, 8, 16 fins, nf = 3), 480-fin ring | -0.027 at 7.2 GHz | `python -m sim.deck tb/dco.sp --corner tt` (first cut) |
| bits weighted by nf (5-fin fingers), 480-fin ring | -0.033 at 4.0 GHz | same bench, tt |
| nf weighting (18-fin fingers) with gate RC filters, 1680-fin ring | +0.033 at 4.0 GHz (1.07 LSB) | same bench, tt |
| as above with 15-fin fingers (final) | +0.028 at 4.0 GHz (1.06 LSB) | same bench, tt |

A negative value means that one thermometer bit was worth less than the 15 binary LSBs it replaces.

## Cause

The fine capacitors are NMOS MOS capacitors with the gate on the control line. Each ring edge pushes a displacement current of roughly C dV/dt (about 0.1 mA for a thermometer bit) into the gate, so the line bounces on the output resistance of the kit buffer. The bounce cuts the effective capacitance, and it cuts it most on the largest bits. The same bank driven from ideal dc sources gave exactly the designed weights (F = 16 worth 16.06 times F = 1, from `python -m sim.deck build/runs/dco/weights.sp --corner tt`), which pins the fault on the drive and not on the devices.

## Fix

Every fine gate now has its own RC filter inside the DCO: a resistor from the control line and a capacitor of about ten times the gate's capacitance to vss. The resistor and capacitor are scaled with the bit weight, so every bit has the same RC (0.84 ns at tt) and loses the same fraction of its capacitance. The bits are also built from identical 15-fin fingers and weighted by nf, since a finger's fringe capacitance does not scale with nfin.

The filter adds a first-order lag of 0.84 ns (1.0 ns at ss, 0.67 ns at ff, from rfac and cfac) between a fine-word change and the frequency. The band lines are not filtered.

The filters have since been replaced. Every fine gate now has its own driver on vreg, sized with the bit, so no kit buffer sees the bounce and a word change takes effect within about 0.07 ns (dco-fine-lag.md, dco-supply-direct-path.md).
