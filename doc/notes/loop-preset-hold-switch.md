# Loop presets: read before the ladder's hold switch had opened

## What failed

On commit 9635c76 the ten-cycle run at tt (`.venv/bin/python -m sim.loop --corner tt --only transistor`) went from 17.7 ps at its first judged edge to 19.6 and 21.5 ps before the first correction landed, against the 20 ps of the `transistor_hold` row. The divided periods from the restart on were 1.8 to 1.9 ps long (about 475 ppm slow), while the preset word was only 0.32 LSB (about 115 ppm) off its target in the preset deck. At ff the same run stopped with 'no phase error reached 19.5 ps, so no sign could be judged'.

## Cause

The run's `supply.txt` shows vref 0.08 mV lower from about 8 ns after the bypass opened (0.44889 V before, 0.44881 V after, tt), and vreg with it. That is the ladder's hold switch, which opens 8 ns after the bypass at tt and 11.6 ns at ss (`ip/ladder.sp`) and leaves a few hundredths of a tap (the blocks bench's `bypass_release_lsb` is 0.037 at tt). The preset deck opened the bypass at 6 ns and read the ring from 7 to 9.5 ns, before the hold switch opened, so the preset left out about 0.05 tap, about 375 ppm at tt.

The ff stop was the bench's own: it judges the sign only where the error should move the word by 1.5 fine LSB with the tracking Kp, 19.5 ps at ff, but the PI runs the whole ten cycles in its acquisition gear, which doubles Kp.

## Fix

After the search, one more run of `tb/loop_preset.sp` at the searched word reads the ring from 16 to 18.5 ns after the bypass opens, after the hold switch at every corner, and the preset word moves by the gain where that run is half a fine LSB or more off the target (`settled_word` in `sim/tuning.py`). The sign check takes Kp times 2^gear_kp while the run lies inside the gear's cycles (`proportional_in_force` in `bench/loop.py`), 9.1, 8.7 and 9.8 ps at tt, ss and ff.

On commit c02ec2d (`.venv/bin/python -m sim.loop --corner C`), the late read moved the preset word from 57 to 56 at tt (3.99802 GHz at 57, against 4.00046 before the hold switch opened) and from 58 to 57 at ff (3.99846 against 4.00064), and left it at 78 at ss (3.99950 against 4.00007). The ten-cycle runs then held within 18.66, 18.41 and 16.07 ps at tt, ss and ff, with 4 cycles judged at each and no wrong sign (`loop-corners.md`). The late run adds one run of 24.5 ns to the tuning: the loop bench's tuning took 870, 708 and 899 CPU-seconds at tt, ss and ff, against 569, 409 and 594 on 9635c76.

The preset deck is now read by the late run alone, at the word that the search on the tuning deck finds, and the word moves from the late reading by at most three LSBs; a move of more than three takes one more preset-deck run at the word that the early reading points to (`settled_word` in `sim/tuning.py`). At tt (`.venv/bin/python -m sim.tuning --corner tt --loaded` on commit daf23a2, outside sign-off) the tuning deck's search found word 56, the late run there read 4.00216 GHz over the early window and 3.99958 GHz after the hold switch opened, and the preset came out at word 56, the word of the run on c02ec2d. It took 14 runs and 622.0 CPU-seconds, against 16 runs and 1,073.6 (with the TDC run beside it) in CI's loop bench at tt on f66a50e. On f66a50e's readings the same rule gives 57 at ff (the preset deck at 56 read 4.00366 GHz early, and the hold switch takes about 2.2 MHz off) and, at ss, a check at 78 after the late run at 70 (4.01091 GHz early), which gives 78 as before. ss and ff were not rerun before CI.
