# Model track start: a divided edge of the old count taken for the landing

## What failed

With every wire load doubled, the loop bench at ff stopped in its model match with "track_start: no phase error was recorded at the restart's landing", on 3f7df8a and again on 6900acd. The transistor runs had ended normally.

## Cause

The testbench's track start waits for the divider model to load its count at the restart, then for the next rising div_clk, and expects a phase error 0.6 of a reference period later. The divider model places each divided edge its output delay (the earliest landing plus one DCO period, 0.25 ns here) after the clock edge that counted it. With the doubled-load parameters at ff (band 3, tap 46, word 56), the old count had reached its end just before the load, so its edge came within that delay after the load. The testbench took it for the landing, 3.4 ns before the real one, and found no error recorded yet.

## Fix

After the load the testbench waits out the divider's delay before it looks for the landing. Every edge of the new count comes later than that, since a kick can shorten the first N - 1 DCO periods by at most 10% of a half period each. Where no old edge fell in that window the figures are unchanged: the ss loop records of 1fa680d rematch to the same 15.458 and 3.715%, and the logic bench passes its 53 cases. The doubled-load figures that the fix gives at ff are in the wire-load document.
