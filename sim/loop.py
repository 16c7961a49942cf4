"""Closed-loop bench at one corner.

The oscillator is tuned on its transistors (regulator and DCO) at the corner, the preset codes and Kp follow from
those runs and the TDC bench, and the settling run closes the loop with a behavioural oscillator and divider
fitted to them, the TDC on transistors and the logic co-simulated. python3 -m sim.loop [--corner tt]"""

import argparse
import concurrent.futures
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from . import cosim, edges, spice

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
TARGET = N * F_REF
PHASE_STEP = 60e-12
LOCK_WINDOW = 20e-12
LOCK_BY = 160e-9
LOOP_GAIN = 0.11
TAP_LOW, TAP_HIGH = 0.54, 0.82
WORKERS = 4
# The ring's frequency falls by about 5% over its first 10 ns while the band capacitors' switch nodes settle,
# so a tuning point is measured from 10 to 14 ns.
TUNE_STOP = 14e-9


def tap_voltage(vdd, tap):
    return vdd * (TAP_LOW + (TAP_HIGH - TAP_LOW) * tap / 127)


def fine_lines(word, vdd):
    """Volts for fine_t0..6 and fine_b0..3 of a fine word."""
    if not 0 <= word <= 127:
        raise spice.SimError(f"fine word {word} is outside 0 to 127")
    upper = [vdd if word // 16 > k else 0.0 for k in range(7)]
    lower = [vdd if (word >> k) & 1 else 0.0 for k in range(4)]
    return upper, lower


def _tune_point(point, folder, band, tap, word):
    folder = spice.prepare(folder, point)
    upper, lower = fine_lines(word, point.vdd)
    names = {"p_vtap": tap_voltage(point.vdd, tap), "p_band0": point.vdd * (band & 1), "p_band1": point.vdd * (band >> 1),
             "p_tstop": f"{TUNE_STOP * 1e9:g}n"} | {f"p_ft{k}": v for k, v in enumerate(upper)} | {f"p_fb{k}": v for k, v in enumerate(lower)}
    (folder / "loop.params").write_text(".param " + " ".join(f"{k}={v}" for k, v in names.items()) + "\n")
    shutil.copy(spice.ROOT / "tb" / "loop_tune.sp", folder / "loop_tune.sp")
    found = spice.values(spice.run(folder / "loop_tune.sp", folder, minutes=20))
    for name in ("vreg_avg", "ivdd"):
        if name not in found:
            raise spice.SimError(f"{folder}: the tuning run printed no {name}")
    times, (clock,) = edges.read_table(folder / "clock.txt", 1)
    return {"band": band, "tap": tap, "word": word, "f": frequency(times, clock, point.vdd, TUNE_STOP - 4e-9),
            "vreg": found["vreg_avg"], "power": -found["ivdd"] * point.vdd}


def frequency(times, clock, vdd, after):
    """Mean frequency over the whole periods between rising edges after a time."""
    rising = edges.crossings(times, clock, vdd / 2)
    rising = rising[rising >= after]
    if len(rising) < 4:
        raise edges.MeasureError(f"only {len(rising)} rising edges after {after * 1e9:.1f} ns, too few for a frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def _parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def tune(point, folder):
    """Band, tap and fine word for N x fref at this corner, and the fine gain there, from transistor runs."""
    folder = Path(folder)
    run = lambda band, tap, word: (lambda: _tune_point(point, folder / f"b{band}_t{tap}_f{word}", band, tap, word))
    middle = _parallel([run(band, 64, 64) for band in range(4)])
    slow_enough = [one for one in middle if one["f"] <= TARGET] or [max(middle, key=lambda one: -one["f"])]
    band = min(slow_enough, key=lambda one: TARGET - one["f"])["band"]
    ends = _parallel([run(band, 0, 64), run(band, 127, 64)])
    curve = sorted([ends[0], ends[1], next(one for one in middle if one["band"] == band)], key=lambda one: one["tap"])
    taps = np.array([one["tap"] for one in curve])
    freqs = np.array([one["f"] for one in curve])
    if not freqs[0] <= TARGET <= freqs[-1]:
        raise spice.SimError(f"band {band} spans {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz, which misses {TARGET / 1e9:.2f} GHz")
    tap = int(round(float(np.interp(TARGET, freqs, taps))))
    near = _parallel([run(band, tap, 64), run(band, tap, 40), run(band, tap, 88)])
    centre, low_word, high_word = near
    gain = (high_word["f"] - low_word["f"]) / (high_word["word"] - low_word["word"])
    if gain >= 0:
        raise spice.SimError(f"the fine word raises the frequency ({gain / 1e6:.2f} MHz per LSB); it must lower it")
    word = int(round(64 + (TARGET - centre["f"]) / gain))
    if not 8 <= word <= 119:
        raise spice.SimError(f"tap {tap} needs fine word {word} for {TARGET / 1e9:.2f} GHz, too near a rail")
    return {"band": band, "tap": tap, "word": word, "gain": gain, "f_mid": centre["f"], "vreg": centre["vreg"],
            "power_mw": centre["power"] * 1e3, "points": middle + ends + near}


def tdc_step(point, folder):
    folder = spice.prepare(folder, point)
    shutil.copy(spice.ROOT / "tb" / "tdc.sp", folder / "tdc.sp")
    found = spice.values(spice.run(folder / "tdc.sp", folder, minutes=20))
    if "step_ps" not in found or not 0 < found["step_ps"] < 50:
        raise spice.SimError("the TDC bench gave no usable step_ps")
    return found["step_ps"] * 1e-12


def proportional_gain(step, gain, frequency):
    """Kp as a mantissa and shift, Kp = mantissa x 2^shift / 16 fine LSBs per TDC LSB, nearest to the loop gain."""
    per_lsb = N * abs(gain) / frequency ** 2
    wanted = LOOP_GAIN * step / per_lsb
    choices = [(mantissa, shift) for mantissa in range(1, 8) for shift in range(8)]
    mantissa, shift = min(choices, key=lambda pair: abs(math.log(pair[0] * 2 ** pair[1] / 16 / wanted)))
    return mantissa, shift, wanted


def registers(tuned, mantissa, shift):
    return {"track_start": 1, "ndiv": N, "preset_band": tuned["band"], "preset_tap": tuned["tap"], "preset_fine": tuned["word"],
            "kp_mant": mantissa, "kp_shift": shift, "norm": 64, "window_low": 0, "window_high": 127, "ratio_up": 0,
            "ratio_down": 0, "bypass_cycles": 0, "fd_log2m": 4, "fd_log2m_long": 8, "fd_deadzone": 2, "lock_window": 4,
            "lock_count": 8}


def settle(point, folder, tuned, mantissa, shift, tstep="2p", offset=0.0, cycles=None, release=True):
    """The settling run. Returns its phase errors and the figures.

    offset is subtracted from the divided clock's starting phase, so that the error at the TDC pins starts at 60 ps."""
    folder = spice.prepare(folder, point)
    first_edge = 1e-9
    f_preset = tuned["f_mid"] + tuned["gain"] * (tuned["word"] - 64)
    stop = first_edge + (cycles * T_REF if cycles else LOCK_BY + 2 * T_REF) + 0.5e-9
    params = {"p_fref": F_REF, "p_ndiv": N, "p_ref_phase": first_edge * F_REF,
              "p_div_phase": (first_edge + PHASE_STEP - offset) * F_REF, "p_f0": f_preset, "p_kfine": tuned["gain"],
              "p_fpreset": tuned["word"], "p_release": "0.2n" if release else f"{stop * 1e9 + 1:.3f}n", "p_tstep": tstep,
              "p_tstop": f"{stop * 1e9:.3f}n"}
    (folder / "loop.params").write_text(".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")
    (folder / "logic.spice").write_text(cosim.block(
        registers(tuned, mantissa, shift),
        {"rst_n": "rst_n", "ref_clk": "ref", "div_clk": "div_clk", "tdc_q": [f"q{k}" for k in range(40)]},
        {"fine_t": ("BUFx2_ASAP7_75t_L", [f"fine_t{k}" for k in range(7)]),
         "fine_b": ("BUFx2_ASAP7_75t_L", [f"fine_b{k}" for k in range(4)])}))
    shutil.copy(spice.ROOT / "tb" / "loop_settle.sp", folder / "loop_settle.sp")
    spice.run(folder / "loop_settle.sp", folder, minutes=240)
    times, (ref, div, word) = edges.read_table(folder / "edges.txt", 3)
    return figures(times, ref, div, word, point.vdd, judge=release)


def figures(times, ref, div, word, vdd, judge=True):
    ref_edges = edges.crossings(times, ref, vdd / 2)
    div_edges = edges.crossings(times, div, vdd / 2)
    at, errors = edges.phase_errors(ref_edges, div_edges, T_REF)
    found = {"edges": at, "errors": errors, "first_err_ps": errors[0] * 1e12}
    if judge:
        start = ref_edges[0]
        found["lock_ns"] = edges.lock_time(at, errors, LOCK_WINDOW, start=start) * 1e9
        found["lock_err_ps"] = edges.worst_error(at, errors, start + LOCK_BY) * 1e12
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--tstep", default="2p")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or (Path(__import__("os").environ["SIGNOFF_DIR"]) if spice.under_signoff() else spice.ROOT / "build" / "loop" / point.name))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            stepping = pool.submit(tdc_step, point, folder / "tdc")
            tuned = tune(point, folder / "tune")
            step = stepping.result()
        mantissa, shift, wanted = proportional_gain(step, tuned["gain"], TARGET)
        print(f"tuning: band {tuned['band']}, tap {tuned['tap']}, fine word {tuned['word']}, "
              f"{tuned['gain'] / 1e6:.3f} MHz per fine LSB, TDC step {step * 1e12:.2f} ps, "
              f"Kp {mantissa}x2^{shift}/16 for {wanted:.3f}")
        # The two clocks' paths differ by a few ps at the pins, so a run held in reset measures that first.
        held = settle(point, folder / "offset", tuned, mantissa, shift, args.tstep, cycles=2, release=False)
        offset = held["first_err_ps"] * 1e-12 - PHASE_STEP
        print(f"offset run (logic held in reset): the clocks' paths add {offset * 1e12:.2f} ps at the TDC pins")
        found = settle(point, folder / "settle", tuned, mantissa, shift, args.tstep, offset=offset)
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    summary = {"corner": point.name, "tuning": {k: v for k, v in tuned.items() if k != "points"}, "tuning_points": tuned["points"],
               "tdc_step_ps": step * 1e12, "kp": [mantissa, shift], "settling": {
                   "edges_ns": list(found["edges"] * 1e9), "errors_ps": list(found["errors"] * 1e12)}}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))
    print(f"settling run (behavioural oscillator and divider, TDC on transistors, logic in RTL): "
          f"first error {found['first_err_ps']:.1f} ps")
    if math.isinf(found["lock_ns"]):
        print("the phase error was still outside 20 ps at the end of the settling run; lock_ns is given as the run's length")
        found["lock_ns"] = (found["edges"][-1] - found["edges"][0]) * 1e9
    print(f"lock_ns = {found['lock_ns']:.3f}")
    print(f"lock_err_ps = {found['lock_err_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
