# Logic flow

The logic, `lovat_top` and everything under it in `rtl/` except the co-simulation wrapper (`rtl/lovat_cosim.sv` and `rtl/cosim/`), goes through the stock OpenROAD-flow-scripts for ASAP7 in `$FLOW_HOME`. `flow/run.py` runs the flow's own make targets in a run folder under `build/`, with our design configuration `flow/config.mk` and constraints `flow/lovat_top.sdc`, then times the result in OpenROAD at both corners and takes the logic's power at the typical corner from its own switching in lock (see Logic power below). Nothing of the flow is copied into the repository.

We use the kit's LVT cells (`ASAP7_USE_VT = LVT`). Yosys reads the SystemVerilog with its built-in `read_slang` and synthesises flat at the slow corner (`CORNER = WC`). From floorplan on, every repair sees both Liberty corners (`CORNERS = slow fast`), with 20 ps of hold margin and 10 ps of setup margin. The core is placed at 50% utilisation and the flow runs with two threads.

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | the kit's SS NLDM tables (`WC_NLDM_LIB_FILES`) | 0.63 V | 100 °C |
| fast | the kit's FF NLDM tables (`BC_NLDM_LIB_FILES`) | 0.77 V | 0 °C |
| typical, power only | the kit's TT NLDM tables (`TC_NLDM_LIB_FILES`) | 0.70 V | 25 °C |

These are the only corners that the kit's Liberty offers. Note that the slow and fast ones lie outside the specification's 0.665 to 0.735 V on both sides, and that none reaches -40 or 125 °C. The typical one is the specification's tt, at which the power is specified.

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
| `.venv/bin/python -m flow.run --out build/flow-signoff` | the whole flow with detailed routing, timed on the extracted parasitics, and the logic's power at tt; the sign-off bench `flow` | about 41 CPU-minutes |
| `make flow` | the same into `build/flow`, and `doc/logic_layout.png` | about 41 CPU-minutes |
| `.venv/bin/python -m flow.run --to grt` | synthesis to global routing, timed with wires estimated from the global routes, for quick trials; no routing or power figure | about 7 CPU-minutes |

The script empties its run folder (`build/flow` by default) unless `--report` asks it to time a finished folder again, which also takes the power again. It prints every figure as "name = number", a line that names the activity behind the power, and the CPU seconds of each stage. A failed make step, a missing result or report, a figure that can't be read or a power step that fails any of its checks makes it exit non-zero. It stops before the flow's `make lvs`, which fails as installed, and says so in its output.

The script checks the constraints as soon as synthesis is done, before anything is placed. OpenSTA reads the synthesised netlist with both Liberty corners and the SDC that the flow carries on (`1_synth.sdc`), lists the ports that each clock sits on and counts the unconstrained endpoints. A clock that is lost from the SDC only takes paths away, so slack can't show it. If any endpoint is unconstrained or any clock sits on no port, the script prints both counts and a plain message and stops with exit code 0. It then prints no slack, routing or power figure, so the rows on them fail for want of a figure, along with `flow_unconstrained`. On a clean run the flow goes on, and the layout's own count of unconstrained endpoints is printed at the end.

| figure | meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst setup and hold slack over both corners |
| setup_slack_slow_ns and the like | the same at each corner |
| unconstrained_endpoints | timing endpoints with no clock and no declared delay, after synthesis if the check stops the flow and on the layout otherwise |
| clocks_without_port | clocks of the SDC that sit on no port after synthesis (a virtual clock) |
| global_route_overflow | overflow left by the global router |
| route_violations | violations in the detailed router's report |
| cells, area_um2, utilization_pct | standard cells other than fill, tap and decap cells, their area and the core utilisation |
| logic_power_mw | the logic's power at tt in lock, from its own switching (Logic power below) |
| logic_internal_mw, logic_switching_mw, logic_leakage_mw | its internal, switching and leakage parts |
| logic_clock_mw, logic_sequential_mw, logic_combinational_mw | the same total by OpenSTA's groups: clock network, flops, other cells |
| activity_pins, activity_annotated_pct | pins that need an activity, and the share of them that the window's SAIF annotated |
| activity_window_us | length of the window in lock |
| vectorless_power_slow_mw, vectorless_power_fast_mw | OpenSTA's vectorless estimate at the slow and fast corners, with its default activity on every input and the SDC's clocks (not the loop's activity) |
| cpu_s | CPU seconds of every process that the script started |

## Logic power

The power is taken from the loop's own switching in lock, on the routed netlist with its extracted parasitics. It takes three steps.

1. `flow/lovat_record_tb.sv` closes the loop around the logic's RTL with the block models of `model/` on `tests/cases/blocks_tt.params`, the blocks bench's parameter file at tt. It tracks from the codes for 4.0 GHz at N = 16 (band 0, tap 46, fine word 62) with Kp from `model.loop` (7 x 2^0/16), as `model.run.preset_codes` gives them, and leaves every other register field at its reset value. The FD therefore sleeps 1,024 reference cycles between windows of 256, a period of 1,280 cycles. The bench waits for the lock pin, lets one more FD period pass, so that the acquisition gear is over and the FD is duty-cycled, and then takes a window of four FD periods (5,120 reference cycles, 20.48 µs). It writes every change at the logic's ports to a file, and the output words 1.3 ns after each reference edge. The window must hold lock with no slip and a phase error within 20 ps, at least three FD windows and no cycle in the acquisition or handover gear.
2. `flow/lovat_replay_tb.sv` plays that file into the routed netlist (`6_final.v`) at gate level in Verilator. The combinational cells are the platform's own Verilog models under their LVT names, and the flops are `flow/cells.v`, which updates each flop with a nonblocking assignment so that the zero-delay clock tree can't race. Every sampled output word must equal the RTL's, and the rising edges of the three clocks in the window must match the recording. The replay writes SAIF from time 0 to the window's start and to its end, and the difference of the two files is the window's activity.
3. OpenSTA reads the routed database with the typical Liberty, the routed SPEF and the window's SAIF. OpenSTA takes a clock net's activity from its clock, so the clocks are set to the periods that the window held: ref_clk and div_clk at 4.000 ns and pclk at 10.000 ns. The SDC's 1,075 ps for div_clk is its fastest at N = 12 and would more than triple the div_clk tree's power. The step fails if the file annotates under 95% of the pins that need an activity.

The power step costs about 2.7 CPU-minutes, most of it the gate-level build. The APB bus is idle in the window with pclk running, as it is in lock. The replay has no delays, so glitches are not counted, and the window is one operating point (4.0 GHz, N = 16, tt, 25 °C).

The replay runs on a recording, rather than the netlist inside the loop, because Verilator stops with an internal error when it traces the block models. The recording route also checks the routed netlist against the RTL cycle by cycle over the whole start-up and the window. The three faults that we met on the way are in `doc/notes/logic-power-replay.md`.

`signoff sim signoff/lovat.toml flow` on commit 4ce2f55 gave these figures:

| part | mW at tt |
|---|---|
| clock network | 0.355 |
| flops | 0.360 |
| other cells | 0.040 |
| internal | 0.591 |
| switching | 0.147 |
| leakage | 0.017 |
| total | 0.754 |

All 42,922 pins that need an activity were annotated from the file, and all 8,555 sampled output words were equal. Nearly all of the power is clocking: 1,271 flops and their trees on ref_clk and div_clk at 250 MHz, with no clock gating. The architecture allows the logic 0.5 mW, so the stretch row `logic_power` misses and stands in `signoff/pending` (logic-power-budget). The specification's power row is the whole tile's: the goal `total_power_mw` adds the row `power` (the analog supply of the ten-cycle transistor run at tt) and `logic_power` in every sign-off run and holds the sum within 32 mW.

OpenSTA's vectorless estimate on the same layout was 24.0 mW at the slow corner and 36.7 mW at the fast one. It puts its default activity on every input and clocks div_clk at 1,075 ps, and it is printed only as a reference (`vectorless_power_slow_mw`, `vectorless_power_fast_mw`).

## Results

The bench column is the sign-off bench (`signoff sim signoff/lovat.toml flow` on commit 4ce2f55, on a machine shared with other runs, 22 minutes 30 seconds of wall time). The earlier column is CI's bench to global routing (`signoff sim signoff/lovat.toml flow` on commit 51ac503, the command of that time, `--to grt`).

| figure | whole flow, routed and extracted (4ce2f55) | to global routing (51ac503) |
|---|---|---|
| worst setup slack, slow / fast (ns) | 0.521 / 0.884 | 0.391 / 0.868 |
| worst hold slack, slow / fast (ns) | 0.042 / 0.019 | 0.044 / 0.020 |
| unconstrained endpoints | 0 | 0 |
| clocks on no port | 0 | 0 |
| global-route overflow | 0 | 0 |
| violations after detailed routing | 0 | not run |
| cells | 12,301 | 12,301 |
| area (um2) and utilisation | 1,576, 54% | 1,576, 54% |
| logic power at tt (mW) | 0.754 | not taken |
| CPU seconds | 2,444.1 | 410.9 |

The setup path that binds at the slow corner is still the PI's fine word and sigma-delta residue, which the TDC decode reaches through the whole PI in one reference cycle. The same bench on an export of 1fa680d, before the registered lock pin, the reset synchronisers and the handover's landing rule, gave 0.644 / 0.864 ns of setup slack at global routing, 0.045 / 0.022 ns of hold slack and 11,842 cells (`.venv/bin/python -m flow.run --out build/flow-grt --to grt`, 401.5 CPU-seconds). Timed by OpenSTA on the synthesised netlists alone, without wires, the path from the TDC decode to the fine word had 1,136 ps of slack on 1fa680d, 1,076 ps on 51ac503 with the handover of 1fa680d put back and 940 ps on 51ac503, so the handover's landing rule costs about 140 ps of it and the top's changes about 60, although the rule only adds a comparison to the handover's step signal. The fast corner's hold slack (0.019 ns, the release of a div_clk reset) sits near the 20 ps margin that the repair aims at. `doc/logic_layout.png` is written by `make flow` and shows layers M2 to M7 of the routed GDS. The present picture is the layout of the clean-clone CI run of 89c7383 (13,137 cells), drawn from that clone's run folder with `.venv/bin/python -m flow.run --out build/flow-signoff --report --png doc/logic_layout.png` (51.7 CPU-seconds, which read the same slack, 0 violations and 0.7853 mW again).

Nothing beyond the flow's own steps and the power step was run. LVS (`make lvs`) is not run because it fails as installed, the KLayout DRC deck was not run on the GDS, and the flow's own IR-drop analysis in its final report was not read.

## Run time

The sign-off bench ran the whole flow on commit 4ce2f55 in 2,444.1 CPU-seconds, by the script's own `cpu_s`. Its stages took these CPU seconds, from the stage logs:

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

Detailed routing is three quarters of the whole. Its first pass routes every net and takes 550 to 600 CPU-seconds at any utilisation that we tried, and the passes after it clear the violations that it leaves (`doc/notes/logic-flow-routing-cost.md`). With two threads it took 16 minutes of wall time on a shared machine.

The architecture now gives CI 430 CPU-minutes and 85 minutes on eight cores (Simulation time). signoff starts the runs of its benches in the order of the first row that needs each, and the locked rows come first, so the flow is the last of seventeen runs and starts when the ninth of the sixteen before it has ended. The project can't move it ahead without reordering the locked rows. In the clean-clone CI run of 89c7383 (`.ci/run`, 59 minutes 30 seconds and 397.4 CPU-minutes in all) the flow started 19 minutes into CI and ended 24 minutes later, while the loop benches ran on, so it did not lengthen the wall time. Its stages took 47.7 CPU-seconds in synthesis, 20.0 in floorplan, 85.4 in placement, 23.2 in the clock tree, 200.1 in global routing, 1,864.4 in detailed routing, 44.5 in fill and the final report and 200.9 in the power step, 2,533.8 in all. It gave 0 violations after detailed routing, 13,137 cells in 1,678 um2, setup slack 0.673 / 0.925 ns and hold slack 0.042 / 0.018 ns at the slow / fast corner, and 0.785 mW of logic power at tt, on the RTL with the gain step's norm held to its range and the handover's ratio refresh (R53 and R54 of the design review). The bench's limit is 70 minutes, to leave margin on a loaded machine.

## Planted fault

`tests/faults/flow_div_clock_port.patch` declares div_clk on a misspelled port, `div_clock`. OpenSTA warns and makes div_clk a virtual clock, so the SDC still reads and every crossing constraint still names a clock, but the FD's Gray counter and the watchdog's div_clk side have no clock at all. Their paths vanish, so slack can only look better, and the project row `flow_unconstrained` (no unconstrained endpoint) catches it instead. The constraint check after synthesis finds it, so the fault's rerun costs only synthesis and the check. On a patched copy of commit 4acd0e8, the bench's command (`.venv/bin/python -m flow.run --out build/flow-signoff`) printed `unconstrained_endpoints = 36` and `clocks_without_port = 1` and stopped after 49.3 CPU-seconds, against about 41 CPU-minutes for the whole flow. The bench to global routing stopped at the same point on 8a96d1b, after 47.8 CPU-seconds.
