# Lock drops at handovers during the temperature ramp

## What failed

The logic bench's ramp case (`python -m model.logic_bench --only temperature`) locks at -40 °C and ramps to 125 °C in 200 µs. With the bench's round block values the DCO slows by 9% over the ramp and a tap is worth 48 fine LSBs cold and 28 hot, the 1.7 times of the review's ratio finding. The run made six handovers and no slip, and its largest phase error was 61.4 ps against 60. Lock fell at each of the six handovers, and the lock assertion of a clean run counted each fall. The largest frequency step at a handover was 0.13%.

## Cause

After each handover the phase error rises to 50 to 61 ps over about 15 cycles and takes some 100 cycles to come back, which is a fine preload about 6 LSBs off. The ratio is calibrated at -40 °C and moves by a quarter of the integrator's correction at each handover, so six handovers over a 1.7 times change leave it behind. Lock is dropped when the TDC code passes twice the lock window (6 LSBs, 30 ps), while the specification allows 60 ps at a handover, so the lock flag falls even when the phase stays inside the limit.

## Status

Not fixed. The case stays in the bench as a listed miss. The ramp bench with the transistors' own figures at -40, 25 and 125 °C will show whether the measured drift gives the same picture.
