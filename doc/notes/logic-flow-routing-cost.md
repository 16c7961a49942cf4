# Logic flow: detailed routing costs most of the flow

## What failed

The routing row (`flow_routing`, violations after detailed routing) got no figure in CI while the flow bench stopped after global routing. CI then had 330 CPU-minutes and 75 minutes on eight cores, and the flow's share was about 12 CPU-minutes. The whole flow of the first build took 2,281 CPU-seconds, 1,792 of them in detailed routing.

## Cause

The router's first pass routes every net, and on these 11,600 to 12,300 ASAP7 cells it takes 550 to 600 CPU-seconds on its own. Its pin access adds about 120 and everything before it about 355, so no floorplan brings the whole flow under about 1,100 CPU-seconds.

## Attempts

Each run overrode `flow/config.mk` on make's command line with one thread (`NUM_CORES=1`), and ran to the `route` target in a scratch folder under `build/`, with the configuration and SDC of commit bcf85ed. The CPU seconds are those of the flow's own stage logs. Setup and hold are the flow's own worst figures after global routing, in ps.

| run | floorplan and router | before detailed routing (CPU-s) | its pin access | first pass (iteration 0) | end | setup / hold after global routing |
|---|---|---|---|---|---|---|
| whole flow of the first build | utilisation 50%, density 0.60 | 415 | 148 s | 546 s, 2,867 violations | 0 violations after iteration 5, 1,792 s in detailed routing | 490 / 21.1 |
| u35 | utilisation 35%, density 0.45 | 362 | 127 s | stopped at 40% after 187 s of wall time, 453 violations | not run | 524 / 20.7 |
| u25 | utilisation 25%, density 0.35 | 354 | 119 s | 601 s, 2,391 violations | stopped after iteration 1 (668 s, 212 violations), against 577 s and 201 at 50% | 496 / 20.4 |
| u35, pin access reused | u35's global routes, `-no_pin_access` | 362 (u35's) | skipped | stopped at 60% after 308 s of wall time, 910 violations | not run | 524 / 20.7 |

A lower utilisation shortens placement and global routing a little, but it does not make the router's first pass any cheaper. At 25% the first pass took 601 CPU-seconds, 10% more than at 50%, and the second 668, 16% more. Reusing the access points that global routing already found saves one pin-access pass of about 125 CPU-seconds and left the first pass at the same pace. The iteration settings were not worth a run, because `DETAILED_ROUTE_END_ITERATION` only caps the count and the router already stops when it reaches 0 violations. The routing layers were not tried and stay at M2 to M7. M8 and M9 carry no resistance in the kit, which stops the flow's own drop analysis, and taking a layer away would leave the first pass less room.

## Standing

The architecture now gives CI 430 CPU-minutes and 85 minutes on eight cores (Simulation time), which holds the whole flow beside the loop benches, so the sign-off bench runs the stock flow through detailed routing with the configuration unchanged (50% utilisation, density 0.60, two threads). `signoff sim signoff/lovat.toml flow` on commit 4ce2f55 left 0 violations after detailed routing and took 2,444.1 CPU-seconds, with the logic's power step:

| stage | CPU-s |
|---|---|
| synthesis | 37.3 |
| floorplan | 18.6 |
| placement | 66.8 |
| clock tree | 19.1 |
| global routing | 185.5 |
| detailed routing | 1,870.3 |
| fill and final report | 39.4 |
| logic power | 160.7 |
| constraint check, timing report and make | 46.4 |

Against the 392.6 CPU-seconds of the bench at global routing in the clean-clone CI run of 88feded, the whole flow adds about 34 CPU-minutes to CI, which puts a run near 364 of its 430. The flow runs beside the loop benches and is expected to end before them (`doc/flow.md`, Run time). `flow_routing` has left `signoff/pending`.
