# Lock pin: a gate after the flops

## What failed

The lock pin of `lovat_top` was `core_lock && !lost`, an AND of the core's lock flop on ref_clk and the watchdog's flag on div_clk, with no flop after it. The two inputs change on unrelated clocks, so the pin could glitch when both moved at about the same time, for example when the core asserted lock on a ref_clk edge while the flag rose on a div_clk edge. A receiver had to treat the pin as asynchronous and filter it. The flow's SDC could only cut the flag's path to the pin.

## Cause

The gate was the simplest way to make the pin fall in an outage. The core runs on ref_clk, which has stopped when the reference is missing, so the core cannot drop lock itself, and the flag on div_clk was ANDed in after the core's flop.

## Fix

The pin is now a flop on ref_clk in `lovat_top`. Its D is the core's lock gated by the flag's ref_clk copy (`ref_lost`, the watchdog's two-flop synchroniser), so the gating comes before the flop and in one domain. The flag itself clears the flop through its asynchronous reset, because no ref_clk edge comes after the reference stops. The clear is released only when the flag falls, and the flag falls only after the ref_clk side has acknowledged it, while `ref_lost` is still high. The flop's D is then low and its output already low, so the release cannot make the flop metastable. The reset input of the flop is the AND of the synchronised loop reset and the inverted flag, both flop outputs, and it can only pulse low when one of them is asserted.

The pin now rises one reference cycle after the core's lock, and it still falls with the flag in an outage. `tests/logic/top_tb.sv` has a monitor that allows a change of the pin only on a rising ref_clk edge or, for a fall, at the flag's rising edge, and never a high pin with the flag high or with the core's lock low on the edge before. On commit 51ac503 it saw five changes of the pin, one of them at the flag's rise, and none elsewhere (`bash tests/logic/run.sh`). The same bench on the RTL of 1fa680d (Icarus, built by hand with that commit's `rtl/`) counted 3 of the 5 changes as wrong and failed that check, because the old pin rose on the same edge as the core's lock. A glitch itself cannot show in a zero-delay simulation, so the bench checks the structure that rules it out. The SDC cuts the flag's path to the flop's reset pin and to the pin (the logic flow document, section Constraints).
