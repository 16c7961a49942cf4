# Sign of a saturated TDC word

## What failed

The first decode counted the passed stages and read every word the same way. A word with all stages high read +20 and one with all stages low read -20, so a saturated word took the level of div_clk at the reference edge. While the phase wraps after an N change or a slip, the level follows div_clk's duty cycle. `tests/logic/tdc_sign_tb.sv` runs the phase early by 30 ps a cycle at 46.5% duty for 400 cycles: the level rule averages -2.35 LSB, the wrong sign, and would walk the fine word to its rail. A falling edge inside the line (0..01..1) also read as a small phase half a period from the true one.

## Fix

`rtl/lovat_tdc_decode.sv` reads a word as a phase only when the newest stage is high and the oldest is low. Every other word is saturated and takes the sign of the last in-range word, which is the side the phase left by, so the same run averages +19.05. The sign lives in two flops on ref_clk (the sign and whether it is known). An edge-order flop clocked by div_clk beside the TDC would also work, but it would add a div_clk load next to the line and a crossing of its own. A word back in range on the other side is counted as a slip.

A divider restart clears the history, and the first saturated word after it takes the level of div_clk once. The first version cleared only while `restart` was high. The word taken at the last restart edge is registered one edge later, so it set the history after the clear, and restarts 120 to 200 ps early then slewed the wrong way for the whole 64-cycle slew time (`tests/logic/restart_tb.sv`). The history now stays clear for one more cycle.
