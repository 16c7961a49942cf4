# Verilator traps met while building the model

Four things in Verilator 5.046 gave the model wrong results without any warning. Each is fixed in the model and worth knowing before writing more of it.

## A product taken straight from $realtime

`$realtime * 1e-9` came out as zero, while `$realtime` alone printed right. Every delay computed from it collapsed, so the DCO's edges fell behind their ideal times and the first phase-step run showed errors in whole nanoseconds. The model now reads the time through `lovat_params::seconds()`, which copies `$realtime` into a real variable before scaling it.

## A declaration with an initialiser inside a loop of a static block

In the TDC's `always` block, `real position = ...;` inside the `for` loop was initialised once at time 0 and never again, so every tap read the same instant and the word always came out saturated. The variable is now declared `automatic` at the top of the block and assigned in the loop.

## A reset that starts low

Verilator is two-state, so a reset that is low from time 0 has no falling edge, and flops written as `always_ff @(posedge clk or negedge rst_n)` kept their zero start values until a clock arrived. In the model that left `ldo_en` low and the ring stopped until the reference ran, whereas the register block's reset values hold it high. The testbench now starts both resets high and lowers them at 1 ns.

## An always block on the bench's own clock

In `lovat_model_tb`, an `always @(negedge ref_clk)` block never ran, with no warning, while the reference that the bench's own initial block drives reached the model and every block inside it. The calibration counter, which needs the loop core's state at each edge, waits on `model.logic_top.state` itself instead. Blocks in the bench that wait on an output of the model (`lock`, `div_clk`) run as they should.

We also met the keywords `table`, `before`, `inside` and `within` as names, and a comment starting with the simulator's own name is read as a directive. These stop the build with a message, so they cost little.
