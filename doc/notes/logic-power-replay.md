# Logic power: the routed netlist's replay went wrong three ways

The logic's power comes from the RTL loop's port traffic played into the routed netlist at gate level (`doc/flow.md`, Logic power). Three things went wrong on the way, each in a scratch run in a folder outside the project with the netlists of a whole-flow run of a560994 (`python -m flow.run --out build/flow-dev`).

## The netlist left the RTL right after reset

The synthesised netlist and the netlist after global routing both gave other outputs than the RTL from the first samples after rst_n rose: 3,151 of the 8,555 sampled output words differed. The preset codes reached the pins about 60 ns early and the loop's whole trajectory moved from there. The same traffic played back into the RTL itself gave no difference, so the traffic was sound.

In the netlist the acknowledge of the configuration handshake, whose flop is reset through the ref_clk reset synchroniser, read as set through the whole reset, so the first copy of the configuration crossed at once. The cause was our first flop models together with the bench. The models' set and clear acted on an edge only, and in a two-state simulation a reset net inside the netlist that starts low never shows one. The bench lowers the primary resets at 1 ns, as `doc/notes/model-simulator-traps.md` describes, which is enough for the RTL, but not every derived reset net of the netlist moves then. The reference also started half a period after rst_n rose, so no ref_clk flop was clocked while its reset was low.

In `flow/cells.v` set and clear now act on their level through QN, and the record bench runs the reference for 3.5 cycles of reset. With both, the synthesised netlist and the one after global routing gave every output equal to the RTL's over the whole 35 µs run (8,555 words compared), and the bench requires the same of the routed netlist in every run.

## The recorder lost the falling reference edges

The first recorder wrote the inputs from one `always` block on all of them. It never woke for a falling ref_clk that the bench's own reference process made, which is the trap of `doc/notes/model-simulator-traps.md` again, so the replay saw one rising edge in two and the RTL's own replay differed 8,259 times. The reference process now writes its own edges, and the replay counts the rising edges of all three clocks in the window against the recorder's counts.

## Tracing the block models stops Verilator

Built with `--trace` or `--trace-saif`, the loop with the block models stopped Verilator 5.046 with "Internal Error: V3Localize.cpp:210: AstVarRef not under function". The trigger is the regulator model's initial block, which waits 0.5 ps and then calls a function that writes the module's variables. We did not change the model. The traced bench holds the netlist alone and the block models run in the untraced recording, which is why the activity takes the way through a recorded file. A Verilator configuration file that makes the regulator model's variables public also avoided the error in a scratch build.

## SAIF counts from time 0

Verilator's SAIF counts every net from time 0, even when `$dumpvars` is called later, and takes the time before it as low. The replay therefore runs twice, to the window's start and to its end, both dumped from time 0, and `flow/activity.py` writes the difference of the two files as the window's SAIF.
