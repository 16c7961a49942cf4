# Operating points from ngspice's transient fallback

## What was wrong

When Newton, gmin stepping and source stepping all fail, ngspice 45 runs a transient and takes its end as the operating point. The runner passed such a run like any other, so a deck whose dc solution matters could pass on a state that is no solution. A run of `tb/ladder.sp` once read vref 63 mV low that way (regulator-tap-switch-leakage.md), and only the ripple bench's ac run refused the fallback, in its own code.

ngspice 45 prints these lines, here from the probe deck of `tests/test_spice.py` and from `tb/loop_tune.sp`:

```
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Ramptime enabled
Note: Transient op finished successfully
```

The `Ramptime enabled` line comes only where the deck's `optran` command gives a supply ramp (its sixth number). Where the transient itself fails the last line is `Error: Transient op failed, timestep too small`, followed by `Error: The operating point could not be simulated successfully.` With no `optran` in the deck ngspice's defaults hold, a fallback of 10 µs in 100 ns steps with no ramp.

The fallback starts from where Newton left the circuit, not from 0 V. The probe deck with 1 pF in place of its 1 fF and a 2 ns fallback (`optran 1 0 0 10p 2n 0`, run by hand with ngspice) printed `Transient op finished successfully` and left its node at -995 V, against a solution of 0.5 V. The node can slew only 1 V a ns there, so the run must have started near where Newton had sent it.

## The runner's rule

`sim/spice.py` now fails a run whose log holds `Note: Transient op started`, with the message "ngspice found no dc operating point (gmin and source stepping failed) and took the end of a transient run for one". The one exception is a deck that powers up from a transient by design. It says so on a line of its own,

```
* transient power-up: REASON
```

and the runner accepts that line only in a deck that starts its transient with `uic` or gives its fallback a supply ramp. Even then, a fallback that did not print `Note: Ramptime enabled` fails, because a transient at full supply from Newton's last iterate is no power-up. A deck that needs a dc solution (an ac, noise or dc run, or a transient that starts from its held state) must reach one by Newton, gmin or source stepping, with a `.nodeset` or an enable sequence where it needs help.

`tests/test_spice.py` runs the probe deck, a node fed by a steep tanh current with gmin and source stepping switched off, so that Newton from 0 V is the only dc method. The plain deck fails. The same deck with `.nodeset v(x)=0.45`, or with `.ic v(x)=0.45` and a transient without `uic`, passes. Declared with `uic` it passes, declared with a ramped fallback it passes, and declared without a ramp it fails.

## Where the decks meet it

`bench/opscan.py` (then `sim/opscan.py`) runs each deck's operating points alone: every analysis of the deck becomes `op`, and a marker after each one lets the scan read which method found it. Decks whose control section steers by measured values are run over a grid of their codes instead (the tuning deck at bands 0 to 3, taps 0, 32, 64, 96 and 127 and fine words 0, 64 and 127; `tb/dco.sp` at five levels of vreg). Decks that start with `uic` (the TDC, loop, preset, handover and mismatch decks) take no operating point and were not scanned, nor was `tb/cosim_smoke.sp`, which no bench runs. Each deck runs at the points that a bench runs it at: the three corners, the ramp bench's -40, 25 and 125 °C at 0.665 and 0.735 V, and the four crossings of `doc/crossings.md`.

The scan was `.venv/bin/python -m sim.opscan` on ade0c4c (2,605 CPU-s, two runs at once, 21 min 47 s). A first run on eaa689f, before the decks carried their power-up lines, found the same method for every operating point. The scan also reads each run's log as the runner would: the tuning grid, the DCO grid and the ramp bench's LDO step pass as declared power-ups, and the ripple ac runs under SPARSE, the whole LDO bench at slow-cold and slow-fast-rc, and the tuning grid at ss, 0.735 V and -40 °C (for its failed code) are refused.

| deck | points | operating points | from the fallback |
|---|---|---|---|
| `tb/loop_tune.sp`, the tuning grid | corners, ramp | 1,140 | 15, and 1 where the fallback failed |
| `tb/dco.sp`, vreg grid | corners, crossings | 315 | 3 |
| `tb/ldo.sp`, the ramp bench's step cut | ramp | 18 | 1 (ss, 0.735 V, -40 °C) |
| `tb/ldo.sp`, whole | corners, crossings | 119 | 10, every one failing (tap 0 at slow-cold, tap 64 at slow-fast-rc) |
| `tb/ripple_ac.sp`, codes near 4.0 GHz, KLU and SPARSE | corners | 24 | 2, under SPARSE only (ss and ff) |
| `tb/ladder.sp` (whole, the blocks, levels and release cuts) | corners, ramp, crossings | 216 | none |
| `tb/ldo.sp`, the blocks bench's cut | corners | 6 | none |
| `tb/div.sp` (whole and restart cut), `tb/div_speed.sp` | corners, ramp, crossings | 225 | none |
| `tb/dco_carry.sp`, `tb/dco_supply_path.sp` | tt and ss, corners | 147 | none |
| `tb/buf.sp`, `tb/buf_dco.sp`, `tb/smoke.sp`, `tb/delvtrand.sp` | corners, crossings | 25 | none |
| `tb/ring_kicks.sp`, `tb/ring_frozen.sp`, `tb/vreg_noise.sp` | corners | 42 | none |

The tuning grid's fallbacks were at tt (band 3, tap 64, word 127), ss (band 0, tap 32, word 0), ff (two codes), five of the sixteen ramp points with one code each, and ss at 0.735 V and -40 °C, where six codes fell back and a seventh (band 3, tap 96, word 127) failed with `Error: Transient op failed, timestep too small`. The scan does not take the bench's own codes, and a fallback moves between neighbouring codes (dco-operating-point.md), so these are rates, not the runs of a bench.

## Mends

- The tuning deck and every deck that holds the DCO through its operating point (`tb/loop_tune.sp`, `tb/dco.sp`, `tb/dco_carry.sp`, `tb/dco_supply_path.sp`, `tb/ring_kicks.sp`, and the ramp bench's cut of `tb/ldo.sp`) already powered up by design where gmin and source stepping fail: `optran 1 1 1 20p 20n 2n` ramps the supplies over 2 ns with en low, so the ring is held through the ramp (dco-operating-point.md). Each now carries its `* transient power-up:` line. For each of the 18 fallbacks of the tuning and DCO grids that finished, a second op with a `.nodeset` at each node's fallback value and gmin and source stepping off converged by Newton alone, and vreg moved by at most 14 µV. The largest move, 37 mV, was at the held NAND's foot, the node between the last stage's NMOS and the off series device, which only leakage sets and which en pulls to vss at 100 ps. Every other node moved by less than 0.06 mV, most at the pass device's internal node in the LDO (both ops run by hand with ngspice on the scan's decks). The source currents that the fallback leaves are not a dc solution (71 mA from vsup against 9.6 mA at tt, band 3, tap 64, word 127, as `doc/crossings.md` found for the LDO bench), so none of these decks reads a current at its operating point. They read supply currents from 2 ns on in their transients.
- The ripple bench's ac run needs a true operating point and keeps its fallback unramped, so the runner refuses it and `bench/ripple.py` goes on to the other solver, as it did in its own code before. At the codes scanned KLU converged where SPARSE fell back.
- `tb/ldo.sp` at tap 0 at slow-cold and tap 64 at slow-fast-rc has no operating point at all, and the fallback fails there as it did before. Those runs now stop with the runner's message. A nodeset on vreg and on the held ring's nodes at their logic levels did not help at tap 0 at slow-cold. The rows `crossing:ldo:slow-cold` and `crossing:ldo:slow-fast-rc` in `signoff/pending` already stand for them.
- The tuning code that failed at ss, 0.735 V and -40 °C fails as it did before. The ramp bench runs the tuning deck there at its band probes (tap 64, word 64), its band's curve (taps 0, 64 and 127) and two fine-word steps at the tap for 4.0 GHz, so it meets that code only if band 3, tap 96 is its 4.0 GHz code. We did not check which codes it takes there, and nothing is mended for that code.

## Through the runner

Runs made by hand with the runner and decks as committed in 69faab6, each through `sim.spice.run` as the benches call it:

| run | result |
|---|---|
| `tuning.regulator_run` at ss, 0.735 V, -40 °C, band 0, tap 64, word 64 | passed, one ramped fallback, 7.8 CPU-s |
| `parameters.short_run` of `tb/ldo.sp` with the ramp bench's step cut, same point | passed, one ramped fallback, 16.1 CPU-s |
| `tb/ldo.sp` at tap 0 alone with the blocks bench's cut, slow-cold | failed with the runner's message, 37.5 CPU-s |
| `tb/ripple_ac.sp` under SPARSE at ss, band 0, tap 111, word 78 | failed with the runner's message |
| `ripple.small_signal` at the same codes | passed under KLU, 2.5 CPU-s |

## The blocks bench with the new runner

`signoff sim signoff/lovat.toml blocks --corner ss` on 69faab6, held to two cores, took 5 min 6 s and 608.5 CPU-s (`cpu_s` = 603.9) and met every row that it judges. None of its 68 ngspice logs holds `Note: Transient op started`, so no run of it met the fallback. Against the README's ss column (`sim.blocks --corner ss` on 50d111c):

| figure | README, 50d111c | 69faab6 |
|---|---|---|
| highest / lowest frequency (GHz) | 4.360 / 1.075 | 4.3599 / 1.0748 |
| least overlap (%) | 82.71 | 82.71 |
| bandwidth (MHz) / peaking (dB) | 7.00 to 7.21 / 0.97 | 6.995 to 7.209 / 0.967 |
| added jitter for 2 mV on vdd (ps pp) | 9.22 | 9.217 |
| gain beyond vreg (GHz/V) | 0.034 | 0.034 |
| vref after the bypass and hold switch open (tap steps) | 0.056 | 0.0558 |
| fine carry (fine LSB) | 0.073 | 0.073 |
| model from presets 0.1% off: lock time / error after 160 ns (ns / ps) | 72.0 / 6.85 | 68 / 6.837 |
| spine duty (%) | 48.39 to 48.61 | 48.389 to 48.611 |
| jitter estimate (ps rms) | 1.75 | 1.746 |
| CPU seconds of the bench | 809.2 | 603.9 |

Every figure but the model's lock from preset codes is the README's to its last digit. The model's lock from preset codes moved from 72.0 to 68 ns, and the model and the logic have changed since 50d111c (2f094fd, for one, moved the track start's landing), so the change most likely comes from them. The runner does not run the model, and we did not rerun 50d111c to confirm that.
