# Transistor run: the divided clock did not start near the reference

## What failed

The ten-cycle transistor run in the CI run of commit 5dcd2c7 (`sim.loop` under `signoff run`, at tt) stopped at its measurement with "the reference edge at 3.782 ns has no divided edge within half a period", so the loop bench printed no figure. Its probe run (reference from 2 ns, logic in reset) had put the divided edge 1,757 ps after the reference edge at 14 ns, so the bench moved the reference 1.757 ns later to start the loop 16 ps from lock. In the run the divided edges still fell 1.78 ns after the reference edges:

| run | first reference edge (ns) | first counted divided edge (ns) | gap (ns) |
|---|---|---|---|
| probe | 2.025 | 7.799 | 5.774 |
| run | 3.782 | 9.567 | 5.785 |

In the run the loop then worked on a saturated TDC. Every divided period from 15.8 ns on held 16 DCO cycles, and two periods after the first judged edge the fine word fell from 46 to 30 and stayed between 29 and 31, the right direction for a late divided clock. The error shrank from 1,783 ps to 1,663 ps over ten periods. The divided clock also gave a stray edge at 0.30 ns as the supplies came up.

## Cause

The divided clock keeps a fixed distance from the first reference edge, so the divider takes its phase from the reference at power-up, and moving the reference moves the divider with it. The mechanism inside the divider (its reference sampler and restart gate while the ring is held) was not traced. The measurement failed on the stray power-up edge, which put a divided edge at the start of the record and left the early reference edges without a partner.

## Fix

The count and sign figures now pair only edges from half a period before the first judged edge, and the run goes half a period past its last judged edge, so a run that starts away from lock still gives its figures. Re-timing the run of that CI from its saved deck with the longer stop was started but had not finished when this note was written. The start in lock is open (transistor-run-phase in `signoff/pending`): the ring's release or a restart by the logic must set the divider's phase, and the regulator's slow power-up (ldo-power-up) makes the ring's start depend on when it is released.
