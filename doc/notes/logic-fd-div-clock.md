# Frequency detector at the top code's div_clk

## What failed

The first detector ran a 22-bit binary counter and its Gray conversion on div_clk. The top code (band 0, tap 127) reaches 10.7 GHz at ff in the divider bench and 11.2 GHz as first built, which is div_clk of 890 to 930 MHz at N = 12, against the 250 MHz that the rest of the logic is built for. A divider past its counting limit also drops edges, so a fast ring reads slow and the first search ran on to the top code.

## Fix

Only a four-bit Gray counter (a few gates deep) and the reset synchroniser run on div_clk now. The ref_clk side synchronises the Gray code, converts it and adds the step since the last sample to a 22-bit count, which holds while fewer than 16 div_clk edges fall in one reference cycle. The flow must declare div_clk at 1,075 ps (930 MHz), make ref_clk and div_clk asynchronous clock groups and hold the Gray bits to the first ref_clk flops within one div_clk period (data path only). The first version added the step as `W'(sync_binary - last_binary)`, and the cast widened the subtraction, so every backward wrap of the four bits added 2^22 and the search read counts near 4,194,300. The step is now a four-bit signal of its own.

The search sets aside a reading that is more than `fd_deadzone` counts below the last sound one at a faster code (band no higher, tap no lower), and treats it as too fast. `tests/logic/search_tb.sv` locks within 0.1% with a divider that gives every second edge above 4.10 GHz (the tap SAR's first band-0 code) and above 4.02 GHz (three taps above the lock code of a slower DCO).
