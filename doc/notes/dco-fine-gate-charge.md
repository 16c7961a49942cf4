# DCO fine gates: capacitors on the gates kicked vreg at every word change

## What failed

The first cut of the fine bank with its gates driven from vreg kept a capacitor from every gate to vss, scaled with the bit (12 fF an LSB on each of the two gates), to hold the gates against the ring's displacement current as the old RC filters had. In the carry deck (`tb/dco_carry.sp` at tt, band 0, vref 0.4498 V, word 63 stepped to 64) vreg dipped by 0.65 mV averaged over the nanosecond that follows the step and overshot by 0.6 mV over the next, so the mean period of four cycles moved from 249.92 ps to 251.26 ps and then to 248.86 ps. Before the step the period held within 0.05 ps.

## Cause

Every bit that changes raises one of its two gates from vss to vreg, and the drivers take that charge from vreg. With the gate capacitors, word 63 to 64 (t3 on, the four binary bits off) drew about 250 fC at once from the LDO's output. The LDO makes up the charge within about 2 ns, so the phase comes back and the mean frequency over a toggling word hardly moves, but each step still shook the phase by about 1 ps, and the static readings right after a step were off by up to 0.3 LSB.

## Fix

The gate capacitors are gone. Each gate is held by its own driver on vreg, sized with the bit at four fins an LSB, so every bit loses the same share of its capacitance to the bounce and the weights stay in step (from a run of each bit alone at tt, every thermometer bit within 0.8% of the others, and the 15 binary LSBs 0.95 of a thermometer bit). With the capacitors gone, the same step leaves vreg within 0.03 mV and the period within its 0.05 ps scatter (`build/runs/carry-probe63b`, same deck and point). The carry deck also reads word b only from 4 ns after the step.
