# Jitter budget

The specification's jitter row is a model estimate. ngspice's devices are silent in a transient and ngspice has no periodic noise analysis, so we take each source's noise from small-signal .noise runs and its effect on the output from simulated sensitivities, and then integrate it against the loop's own transfer (`model/response.py`). `model/budget.py` does this at 4.0 GHz (N = 16) from 10 kHz to 125 MHz. The loop is taken at its lowest normalised gain, 0.9 of the measured Kp, because the normalisation leaves about 10% of loop gain either way and the low end lets the most oscillator noise through.

| source | noise | path to the output |
|---|---|---|
| ring | .noise of its devices at 16 frozen instants of one period | impulse sensitivity from 24 charge kicks, error transfer |
| vreg | .noise of the ladder and LDO with the DCO as their load | the DCO's sensitivity to vreg, error transfer |
| TDC quantisation | step²/12, white up to half the reference frequency | jitter transfer |
| fine quantisation | the first-order sigma-delta on the fine LSB | error transfer, with the fine gates' lag |
| divider and TDC devices | not simulated, carried at 0.5 ps | |

## Results at ss

Made by `.venv/bin/python -m model.budget --corner ss --plot doc/phase_noise_ss.png` (ss, 0.665 V, 125 °C, schematic with the kit cells as described in the README). The bench tuned the oscillator on its transistors to band 0, tap 111 and fine word 78 (0.610 MHz a fine LSB), read a 7.24 ps TDC step from `tb/tdc.sp` and set Kp to 5 x 2^2 / 16. At 0.9 of that Kp the loop has 6.22 MHz of bandwidth and 1.08 dB of peaking.

| source | ss (ps rms) | tt (ps rms) | allocation at ss (ps rms) |
|---|---|---|---|
| ring | 0.38 | 0.37 | 2.5 |
| vreg | 1.52 | 1.23 | 1.8 |
| TDC quantisation | 0.56 | 0.42 | 0.8 |
| fine quantisation and sigma-delta | 0.14 | 0.20 | 1.0 |
| divider and TDC devices | 0.5, not simulated | 0.5, not simulated | 0.5 |
| total | 1.74 | 1.46 | 3.4 |

The run at ss took 335 CPU-seconds, of which 108 were the estimate's own runs (kicks, frozen instants, regulator noise and the two tuning runs for its sensitivity) and the rest the nine tuning runs and the TDC bench. The total is against the specification's 5 ps and its 4 ps stretch, which hold at ss only. The tt column comes from the same command with `--corner tt` (band 1, tap 70, fine word 46, 5.28 ps TDC step, Kp 3 x 2^2 / 16, 338 CPU-seconds) and is there for comparison. ff was not run, and the divider's and TDC's own device noise was never simulated.

![Output phase noise by source at ss](phase_noise_ss.png)

The figure shows each source's phase noise at the output, through its transfer, and the ring's free-running phase noise for comparison.

## Ring

The ring runs at the codes for 4.0 GHz with vreg from a stiff source at the tuning run's level (0.520 V), so a kick's phase shift is the ring's own and not the regulator's. It runs at 4.011 GHz there. A current source puts a 4 fC triangle of 2 ps into ring3 every six periods, each one 1/24 of a period later in the cycle than the one before, in one transient of 100 steps a cycle (`tb/ring_kicks.sp`). We read the shifts from ring1's rising edges with one least-squares line that has a step at each kick, leaving out the three periods after each kick. A shift divided by the charge is the impulse sensitivity h (s/C) at the kick's phase, and a fit of seven harmonics smooths it. At ss its rms is 38 s/C, its peak 75 s/C and its mean -3.4 s/C.

The other nodes get ring3's curve, moved by their own delay from the same run: ring2, ring3, ring4 and ring5 rise 0.611, 0.193, 0.807 and 0.388 of a period after ring1. This assumes that the nodes differ in timing only, and they do not quite. The nodes carry different fine bits, and ring1 also carries the enable's series device and the restorer's coupling capacitor. One run with the kicks on ring1 instead gave a curve whose rms is 18% above ring3's moved curve (44.7 against 38.0 s/C), lined up at the same delay and 9 s/C rms apart once scaled. If every node's curve were 18% larger, the ring term would grow to about 0.45 ps and the total to 1.76 ps. We kick ring3 alone because a run for each node would add about 210 CPU-seconds.

For the noise we freeze the ring at 16 instants of the last whole period before the first kick (`tb/ring_frozen.sp`). Each ring node is held by a source at its level, and .noise gives the current into each source with every device's own spectrum. For each device and node we keep the white density at 4 GHz and the flicker coefficient of its 1/f part at 1 MHz. White noise adds through the mean of h²S over the cycle, and flicker through the square of the mean of h√S, device by device, so that only the part of the sensitivity that the device sees is upconverted.

The ring comes out at -100.6 dBc/Hz at 1 MHz free running, with its 1/f³ corner near 100 kHz. That corner is far inside the loop's bandwidth, so white noise gives 0.376 of the 0.383 ps. Nine of the ten ring devices carry 9 to 12% of the white part each. Nring5n, in series with the enable's foot device, carries 5% and the foot 2%. The PMOS devices carry most of the flicker. As a rough hand check, the usual white-noise figure for a ring of equal inverters, (8/3η)(kT/P)(V_DD/V_char)(f0/Δf)², gives -99 dBc/Hz with the ring's 4.6 mW at ss, η = 0.75 and V_DD/V_char = 2, the last two assumed.

Three checks were run once at ss, each a call of `kick_run` from a Python session with one setting of `model/budget.py` changed (the kick charge, the kicked node, or the steps a cycle); no command of the project makes them again. The ring1 run is the one above. Kicks of 8 fC moved the edges by 1.98 times as much as kicks of 4 fC (rms over 24 kicks), so the kicks are small enough. The fitted sensitivity of the 100-step run was 1.7 s/C rms from that of a 200-step run with 30 kicks every eight periods, and a 200-step run with the 100-step run's own schedule was 2.2 s/C from it, so the step size does not limit the fit. The 200-step runs cost 112 and 185 CPU-seconds against 53.

## vreg

`tb/vreg_noise.sp` holds the ladder at the tuned tap with its bypass open, the LDO, and the DCO held by en at the tuned band and fine word, as `tb/ldo.sp` and `tb/ladder.sp` do. The DCO's own devices are left out of the spectrum, because the held ring's ballast and its driver add about 22 nV/√Hz that the running ring does not have, and the running ring's own noise is the ring term. Two tuning runs three taps either side of the tuned one give the DCO's sensitivity, 13.26 GHz a volt at ss. At tt the deck gives 15.6 nV/√Hz at 100 kHz, within the 15.6 to 16.9 nV/√Hz that `tb/ladder.sp` gives at tt through the ladder and LDO.

| offset | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|
| vreg noise (nV/√Hz) | 201 | 48.6 | 5.67 | 2.64 | 2.57 |
| from the bypass PMOS (nV/√Hz) | 194 | 46.6 | 4.78 | 0.48 | 0.05 |
| from the LDO (nV/√Hz) | 9.9 | 3.9 | 2.7 | 2.6 | 2.6 |

Below 1 MHz the off bypass PMOS dominates (`notes/budget-vreg-bypass-noise.md`). The loop suppresses most of it, and it gives about 1.07 ps of the 1.52. The LDO's own flat 2.6 nV/√Hz above the bandwidth gives about 1.04 ps.

## Quantisation

The TDC's 7.24 ps step gives 2.09 ps rms of white time error, which the jitter transfer takes down to 0.56 ps. The sigma-delta's error on the fine LSB, once the oscillator integrates it, leaves white time error of one LSB's worth of time a reference period (0.610 MHz / 4.0 GHz x 4 ns = 0.61 ps) over √12, spread by the fine gates' RC (0.84 ns x rfac x cfac). The error transfer takes it to 0.14 ps.

## Use from a bench

`estimate(point, folder, loop, codes=None)` takes the corner, a run folder and the measured loop (`model.response.Loop` at its nominal Kp, with the TDC step and the fine gain from the corner), and returns a dict with `sources` (ps rms by name), `jitter_ps`, `cpu_s` and `detail`. `codes` is the result of `sim.tuning.tune` for 4.0 GHz where the bench has it, and is found again otherwise. `lines(point, result)` gives the printed account, which ends in `jitter_ps = N`. The estimate runs at most two ngspice processes at once. Under signoff its bench must list `lovat_ladder`, `lovat_ldo`, `lovat_dco` and the kit's `BUFx2` and `INVx2` cells.
