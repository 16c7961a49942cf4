# Logic flow

The logic, `lovat_top` and everything under it in `rtl/` except the co-simulation wrapper (`rtl/lovat_cosim.sv` and `rtl/cosim/`), goes through the stock OpenROAD-flow-scripts for ASAP7 in `$FLOW_HOME`. `flow/run.py` runs the flow's own make targets in a run folder under `build/`, with our design configuration `flow/config.mk` and constraints `flow/lovat_top.sdc`, and then times the result in OpenROAD at both corners. Nothing of the flow is copied into the repository.

We use the kit's LVT cells (`ASAP7_USE_VT = LVT`). Yosys reads the SystemVerilog with its built-in `read_slang` and synthesises flat at the slow corner (`CORNER = WC`). From floorplan on, every repair sees both Liberty corners (`CORNERS = slow fast`), with 20 ps of hold margin and 10 ps of setup margin. The core is placed at 50% utilisation and the flow runs with two threads.

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | the kit's SS NLDM tables (`WC_NLDM_LIB_FILES`) | 0.63 V | 100 °C |
| fast | the kit's FF NLDM tables (`BC_NLDM_LIB_FILES`) | 0.77 V | 0 °C |

These are the only corners that the kit's Liberty offers. Note that they lie outside the specification's 0.665 to 0.735 V on both sides, and that neither reaches -40 or 125 °C.

One design variable differs from the platform's defaults. `ADDER_MAP_FILE` is left empty, so Yosys builds the adders itself instead of mapping them to the kit's full adders. With the ripple chains that the full adders give, the PI's path missed setup at the slow corner by 635 ps (`doc/notes/logic-flow-adders.md`).

## Constraints

The SDC is in ps and fF. Every cell and wire delay is derated by 5% at both corners (`set_timing_derate -early 0.95` and `-late 1.05`).

| clock | port | period | why |
|---|---|---|---|
| ref_clk | ref_clk | 4,000 ps | the 250 MHz reference |
| pclk | pclk | 10,000 ps | the APB clock at 100 MHz, as the register block is specified |
| div_clk | div_clk | 1,075 ps | the fastest div_clk that a search can reach, 930 MHz at ff with N = 12 |

Inputs and outputs are timed against their own clock with 20% of its period outside the block: the APB ports and presetn on pclk, tdc_q, rst_n and the codes on ref_clk. Inputs are driven by a BUFx2 and outputs carry 2 fF. rst_n and presetn keep their input delays, but they are asynchronous resets and reach only the reset synchronisers in `lovat_top`, whose own flops then reset each domain and are timed on its clock for recovery and removal.

The three clocks are asynchronous. We do not declare them with `set_clock_groups`, because OpenSTA then drops every max delay between them (`doc/notes/logic-flow-clock-groups.md`). Hold checks between each pair of clocks are cut instead, and each crossing is declared on its own. A crossing that is missing from the list is timed edge to edge between the two clocks and fails setup.

| crossing | into | constraint |
|---|---|---|
| first flop of every `lovat_sync` with a data input (configuration request and acknowledge, status request and acknowledge, lock, ref_lost, the synchronised rst_n into pclk, the watchdog's flag and acknowledge) | the receiving clock | max delay of one receiving period, clock latency ignored |
| `lovat_word_sync` hold registers to the destination word (configuration, status) | ref_clk, pclk | max delay of one receiving period, clock latency ignored |
| the watchdog's two Gray bits (ref_clk to div_clk) | div_clk | max delay of 1,075 ps |
| the FD's four Gray bits (div_clk to ref_clk) | ref_clk | max delay of 1,075 ps, so that a sample never sees two of them change |
| rst_n and presetn into the ref_clk and pclk reset synchronisers, rst_n and the core's reset into the two div_clk ones | the synchroniser's clock | false path (asserted at once, released through the synchroniser) |
| the watchdog's flag into the reset pin of the lock pin's flop, and on to the pin | ref_clk, pin | false path (the flag clears the flop at any time, and it falls only while the flop's D is low) |

## Running it

| command | what it runs | CPU |
|---|---|---|
| `.venv/bin/python -m flow.run --to grt` | synthesis to global routing, timed with wires estimated from the global routes; the sign-off bench `flow` | about 7 CPU-minutes |
| `make flow` | the whole flow with detailed routing, timed on the extracted parasitics, and `doc/logic_layout.png` | about 38 CPU-minutes |

The script empties its run folder (`build/flow` by default) unless `--report` asks it to time a finished folder again, and it prints every figure as "name = number". A failed make step, a missing result or report, or a figure that can't be read makes it exit non-zero. It stops before the flow's `make lvs`, which fails as installed, and says so in its output. The bench in CI runs to global routing because detailed routing alone costs more than the flow's share of CI (see Routing cost below). The routing row (`flow_routing`, violations after detailed routing) therefore gets no figure in CI and stays on the pending list with the figure of `make flow`.

The script checks the constraints as soon as synthesis is done, before anything is placed. OpenSTA reads the synthesised netlist with both Liberty corners and the SDC that the flow carries on (`1_synth.sdc`), lists the ports that each clock sits on and counts the unconstrained endpoints. A clock that is lost from the SDC only takes paths away, so slack can't show it. If any endpoint is unconstrained or any clock sits on no port, the script prints both counts and a plain message and stops with exit code 0. It then prints no slack and no routing figure, so the rows on slack and routing fail for want of a figure, along with `flow_unconstrained`. On a clean run the flow goes on, and the layout's own count of unconstrained endpoints is printed at the end.

| figure | meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst setup and hold slack over both corners |
| setup_slack_slow_ns and the like | the same at each corner |
| unconstrained_endpoints | timing endpoints with no clock and no declared delay, after synthesis if the check stops the flow and on the layout otherwise |
| clocks_without_port | clocks of the SDC that sit on no port after synthesis (a virtual clock) |
| global_route_overflow | overflow left by the global router |
| route_violations | violations in the detailed router's report (whole flow only) |
| cells, area_um2, utilization_pct | standard cells other than fill, tap and decap cells, their area and the core utilisation |
| power_slow_mw, power_fast_mw | OpenSTA's power at each corner with its default switching activity, an estimate |
| cpu_s | CPU seconds of every process that the script started |

## Results

The flow skips the stock per-stage metric reports (`SKIP_REPORT_METRICS`), because the bench takes its figures from its own report script and the global router's log. With that setting (commit defb359), `signoff sim signoff/lovat.toml flow` printed the same figures as CI's run on f66a50e in 427.3 CPU-seconds against 522.0. The bench column is the sign-off bench (`signoff sim signoff/lovat.toml flow` on commit 51ac503, which has the registered lock pin, the reset synchronisers and the handover's landing rule). The whole-flow column is `make flow` on commit 9c0aa2a, which was not run again on that RTL, which has the standby state and the handover gear of the loop core, run on a machine shared with other runs (2,835 CPU-seconds and 58 minutes of wall time with two threads). An earlier whole flow on the RTL of commit c833402, before the standby state, routed 11,616 cells with 0 violations, 0.615 / 0.882 ns of setup slack and 0.041 / 0.019 ns of hold slack, in 2,281 CPU-seconds (1,792 of them in detailed routing).

| figure | bench, to global routing | whole flow, routed and extracted |
|---|---|---|
| worst setup slack, slow / fast (ns) | 0.391 / 0.868 | 0.691 / 0.880 |
| worst hold slack, slow / fast (ns) | 0.044 / 0.020 | 0.040 / 0.019 |
| unconstrained endpoints | 0 | 0 |
| clocks on no port | 0 | 0 |
| global-route overflow | 0 | 0 |
| violations after detailed routing | not run | 0 |
| cells | 12,301 | 11,962 |
| area (um2) and utilisation | 1,576, 54% | 1,537, 54% |
| power, slow / fast (mW, vectorless estimate) | 23.3 / 37.6 | 30.8 / 47.0 |
| CPU seconds | 410.9 | 2,835 |

The setup path that binds at the slow corner is still the PI's fine word and sigma-delta residue, which the TDC decode reaches through the whole PI in one reference cycle. The same bench on an export of 1fa680d, before those three changes, gave 0.644 / 0.864 ns of setup slack, 0.045 / 0.022 ns of hold slack and 11,842 cells (`.venv/bin/python -m flow.run --out build/flow-grt --to grt`, 401.5 CPU-seconds). Timed by OpenSTA on the synthesised netlists alone, without wires, the path from the TDC decode to the fine word had 1,136 ps of slack on 1fa680d, 1,076 ps on 51ac503 with the handover of 1fa680d put back and 940 ps on 51ac503, so the handover's landing rule costs about 140 ps of it and the top's changes about 60, although the rule only adds a comparison to the handover's step signal. In the whole flow's layout the FD's Gray bits reached the ref_clk flops in 110 ps against their 1,075 ps. The fast corner's hold slack (0.019 ns, the release of a div_clk reset) sits near the 20 ps margin that the repair aims at. In the routed flow of commit c833402, the worst setup slack on div_clk was 0.696 ns at the slow corner, in the watchdog's run counter, and detailed routing took 1,792 CPU-seconds and global routing with its repair 206. `doc/logic_layout.png` is written by `make flow` and shows layers M2 to M7 of the routed GDS.

The power is OpenSTA's vectorless figure with its default activity on every input, and the combinational logic carries nearly all of it. It is far above what the loop does in lock and is not held against the architecture's 0.5 mW for the logic.

Nothing beyond the flow's own steps was run. LVS (`make lvs`) is not run because it fails as installed, the KLayout DRC deck was not run on the GDS, and the flow's own IR-drop analysis in its final report was not read.

## Routing cost

CI as a whole must stay within 330 CPU-minutes and 75 minutes on eight cores, and the flow's share is about 12 CPU-minutes. Detailed routing was the only stage far beyond it, so we tried the floorplan and the router's own settings on it, each once. Every run below was the stock flow of `flow/config.mk` with one thread (`NUM_CORES=1`) and the named variables overridden on make's command line, run to the `route` target in a scratch folder under `build/`, with the configuration and SDC of commit bcf85ed. The CPU seconds are those of the flow's own stage logs. Setup and hold are the flow's own worst figures after global routing, in ps.

| run | floorplan and router | before detailed routing (CPU-s) | its pin access | first pass (iteration 0) | end | setup / hold after global routing |
|---|---|---|---|---|---|---|
| whole flow of the first build | utilisation 50%, density 0.60 | 415 | 148 s | 546 s, 2,867 violations | 0 violations after iteration 5, 1,792 s in detailed routing | 490 / 21.1 |
| u35 | utilisation 35%, density 0.45 | 362 | 127 s | stopped at 40% after 187 s of wall time, 453 violations | not run | 524 / 20.7 |
| u25 | utilisation 25%, density 0.35 | 354 | 119 s | 601 s, 2,391 violations | stopped after iteration 1 (668 s, 212 violations), against 577 s and 201 at 50% | 496 / 20.4 |
| u35, pin access reused | u35's global routes, `-no_pin_access` | 362 (u35's) | skipped | stopped at 60% after 308 s of wall time, 910 violations | not run | 524 / 20.7 |

A lower utilisation shortens placement and global routing a little, but it does not make the router's first pass any cheaper. The first pass routes every net whatever the density, and at 25% it took 601 CPU-seconds, 10% more than at 50%, and the second pass 668, 16% more. Reusing the access points that global routing already found (`-no_pin_access`) saves one pin-access pass of about 125 CPU-seconds and left the first pass at the same pace. The iteration settings were not worth a run, because `DETAILED_ROUTE_END_ITERATION` only caps the count and the router already stops when it reaches 0 violations. Before detailed routing the flow costs about 355 CPU-seconds, pin access about 120, the first pass 550 to 600, and fill, extraction and our timing about 70. The whole flow therefore needs at least 1,100 CPU-seconds (18 CPU-minutes) however the floorplan is set, even in the best case where the first pass left no violation. That is well above the 12 to 15 CPU-minutes that CI can give it, so the CI bench stays at global routing.

The routing layers were not tried and stay at M2 to M7. M8 and M9 carry no resistance in the kit, which stops the flow's own drop analysis, and taking a layer away would leave the first pass less room.

## Planted fault

`tests/faults/flow_div_clock_port.patch` declares div_clk on a misspelled port, `div_clock`. OpenSTA warns and makes div_clk a virtual clock, so the SDC still reads and every crossing constraint still names a clock, but the FD's Gray counter and the watchdog's div_clk side have no clock at all. Their paths vanish, so slack can only look better, and the project row `flow_unconstrained` (no unconstrained endpoint) catches it instead. The constraint check after synthesis finds it, so the fault's rerun costs only synthesis and the check. On a patched copy of the tree, the bench's command (`flow/run.py --out build/flow-grt --to grt`, commit 8a96d1b) printed `unconstrained_endpoints = 36` and `clocks_without_port = 1` and stopped after 47.8 CPU-seconds, against 415 CPU-seconds when the same fault ran to global routing.
