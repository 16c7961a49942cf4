# The whole loop on transistors for 250 ns at tt

Command: `make full-loop` (`.venv/bin/python -m sim.loop --corner tt --full --out build/loop/full-tt`), on the deck and bench of commit 14f6993, one ngspice thread. The bench tuned the oscillator on its transistors (band 1, tap 70, fine word 46, -0.796 MHz a fine LSB), read a 5.28 ps TDC step and set Kp to 3 x 2^2 / 16, then ran `tb/loop_transistor.sp` with every analog block on transistors and the logic co-simulated, from the lock codes and a 60 ps phase error, for 62 judged reference periods (N = 16).

The bench's 150-minute time-out on one ngspice run would have stopped this run, so its process was paused while ngspice ran on (`notes/loop-full-run-timeout.md`). ngspice finished and wrote its record files; its log was read from the paused process's pipe, and the figures below were computed from those files by the bench's own functions (`transistor_figures`, `lock_time`, `worst_error`, `run_cost` in `sim/loop.py`), with the same arguments that `full_run` gives them.

| figure | value | limit of the specification |
|---|---|---|
| first judged phase error (ps) | 56.9 | |
| time from the first judged edge after which the error stays within 20 ps (ns) | 212.0 | at most 160: **missed** |
| largest error from 160 ns to the end (ps) | 24.6 | at most 20: **missed** |
| divided periods that did not hold 16 DCO cycles | 0 of 62 | none |
| corrections of the wrong sign | 0 of 59 judged | none |
| analog power over the last reference period (mW) | 8.341 | at most 32 |
| ngspice CPU time | 11,957 s for 268.8 ns (44.5 a simulated ns, 513 time points a ns) | |

The errors (ps), one a reference period: 56.9 53.3 50.4 40.4 29.8 19.8 10.8 0.9 -6.5 -13.2 -19.0 -23.1 -25.9 -28.1 -34.2 -35.3 -36.6 -37.1 -36.9 -36.7 -35.9 -35.6 -35.4 -34.7 -34.4 -33.6 -32.6 -32.3 -31.6 -30.5 -29.5 -28.5 -28.2 -27.4 -27.1 -26.4 -26.1 -25.4 -25.0 -24.8 -24.6 -24.4 -24.2 -24.0 -23.8 -23.5 -22.8 -22.5 -22.3 -21.6 -21.3 -20.6 -20.3 -19.5 -19.2 -19.0 -18.8 -18.6 -18.4 -18.2 -18.0 -17.7 -17.5. `lock_full_tt.png` plots them (`.venv/bin/python -m sim.plot build/loop/full-tt/full.json doc/lock_full_tt.png`).

## Why it misses

The fine word settled 4 to 5 LSB above the preset word 46: the ring in the whole deck runs near 4.004 GHz at word 46, about 4 MHz above the 4.000 GHz that the tuning runs gave for it (`notes/loop-transistor-phase.md`). The proportional path pulled the error through zero by the eighth period, and the error then went to -37 ps while the integrator (Ki = Kp/64) carried the word to its new level; it came back at about 0.3 ps a period. The settling run, whose behavioural oscillator is fitted to the same tuning runs, has no such offset and locks in 36 ns. The two ways out were to tune the preset word on the whole deck's loading, or a larger integral gain; neither was tried in this run. The 0.1% was later traced to the tuning runs' largest step: trap integration at 50 steps a DCO cycle reads the ring about 0.1% slower than at the whole deck's 2 ps (`notes/loop-tuning.md`). The loop bench now takes its presets from a deck loaded as the whole deck and run at its step. This run has not been repeated since. The miss stands in `signoff/pending` as full-transistor-loop.
