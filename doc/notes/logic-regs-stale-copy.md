# Register block: the loop started on a stale copy

## What failed

`tests/logic/top_tb.sv` writes CTRL = 3 (track start) and a short lock count while rst_n is low, then releases rst_n. The core never locked. It went from START to HOLD, the cold-start path, because track_start was still 0 at its first edge. The written values reached ref_clk about 70 ns later, after the sequencer had already left START.

## Cause

At the release of presetn the register block queues one copy of the configuration, and the handshake took it at once, with the reset values. The ref_clk side was still in reset, so that copy waited in the hold register with req high. The CTRL write then marked a new copy as pending, but the handshake was busy. When rst_n rose, the ref_clk side loaded the waiting copy and the core, whose reset was released at the same time, started on it. The first version also held the core in reset only until the first load of any copy, which this stale one satisfied.

## Fix

Every copy now carries a bit that says whether pclk saw rst_n high when the copy was taken. The core's reset (`configured` from `lovat_regs`) is released only by the load of such a current copy, so the core starts on what software wrote before it released rst_n. A stale copy is still loaded, which keeps the handshake simple. The status snapshot also carries `configured`, and a snapshot from an unconfigured ref_clk side queues a new copy. That covers a reset of the ref_clk side too short for the pclk synchroniser to see, which would otherwise leave the core in reset for good.

In `tests/logic/regs_tb.sv` the core is released 103 ns after rst_n rises and 67 ns after a 1 ns reset pulse, with pclk at 100 MHz. The top-level bench then asserts lock 33 reference cycles after rst_n rises, in track start with a lock count of 8.
