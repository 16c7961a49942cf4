"""Block figures at one corner from transistor runs, the model's parameter file that they fill, and the rows that the
loop's model gives from them.

python3 -m bench.blocks [--corner tt]"""

import argparse
import concurrent.futures
import json
import os
import sys
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import response
from model.loop import reset_kp
from sim import edges, parameters, spice
from sim.tuning import CEILING, TUNE_START, TUNE_STOP, cpu_seconds, frequency, largest_step, parallel, regulator_run, tap_voltage, tune_point

from . import carry, loop, ripple

LOW, HIGH = 3.0e9, 4.0e9
F_REF = loop.F_REF
DIVIDERS = range(12, 17)
CURVE_TAPS = (0, 64, 127)
# the lag runs' fine-word step at 4 ns, and 8 ns for the frequency to settle
LAG_SWITCH, LAG_STOP, LAG_WORDS = 4e-9, 12e-9, 64
DUTY_FROM = 2.5e-9
PHASE_STEP = loop.PHASE_STEP
PHASE_STEP_CYCLES = 60
# The carry runs read each static word over 6 ns and the toggling over its last three word pairs, which is good to
# about 0.1 LSB, at the corners of the carry row.
CARRY_STATIC, CARRY_CYCLES, CARRY_CORNERS = 6e-9, 8, ("tt", "ss")

# ngspice runs at once from the bench's parts side by side
RUNS_AT_ONCE = 4


def overlap(low_word, high_word, next_low_word, next_high_word):
    """Overlap of coarse code k and k+1 as a share of code k's fine range.

    Each argument is a frequency: code k at the fine word's top (slowest) and bottom (fastest), then code k+1 the same."""
    fine_range = high_word - low_word
    if fine_range <= 0 or next_high_word - next_low_word <= 0:
        raise spice.SimError("the fine word does not lower the frequency across its range")
    return (high_word - next_low_word) / fine_range


def tap_for(target, tap_low, f_low, tap_high, f_high):
    if not f_low < f_high:
        raise spice.SimError("a higher tap did not raise the frequency")
    tap = tap_low + (target - f_low) * (tap_high - tap_low) / (f_high - f_low)
    return int(np.clip(round(tap), 0, 126))


def band_taps(target, curves):
    """Each band's tap for a frequency from its points at fine word 64, {band: tap}, for the bands that reach it."""
    taps = {}
    for band, points in sorted(curves.items()):
        if len(points) != len(CURVE_TAPS):
            raise spice.SimError(f"band {band}'s curve has {len(points)} points where {len(CURVE_TAPS)} were expected")
        tap_list = [one["tap"] for one in points]
        freqs = [one["f"] for one in points]
        if not all(np.isfinite(freqs)):
            raise spice.SimError(f"band {band}'s curve holds a frequency that is not a number")
        if not freqs[0] <= target <= freqs[-1]:
            continue
        k = 0 if target <= freqs[1] else 1
        taps[band] = tap_for(target, tap_list[k], freqs[k], tap_list[k + 1], freqs[k + 1])
    return taps


def codes_for(target, curves):
    """Band and tap for a frequency from each band's points at fine word 64: among the bands that reach it, the one
    whose tap lies nearest mid-range."""
    choices = band_taps(target, curves)
    if not choices:
        raise spice.SimError(f"no band reaches {target / 1e9:.3f} GHz at fine word 64")
    return min(choices.items(), key=lambda choice: abs(choice[1] - 64))


def fine_word(target, fastest, slowest):
    """Fine word for a target between a tap's frequencies at word 0 (fastest) and word 127 (slowest)."""
    if not slowest < fastest:
        raise spice.SimError("the fine word does not lower the frequency")
    return int(np.clip(round(127 * (fastest - target) / (fastest - slowest)), 0, 127))


def step_error(model_errors, predicted, step):
    """Largest difference of two per-cycle phase-step responses, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if len(model_errors) < 4 or len(predicted) < len(model_errors) or not np.all(np.isfinite(model_errors)):
        raise edges.MeasureError("the model's phase-step record is too short or holds a value that is not a number")
    return float(np.max(np.abs(model_errors - predicted[:len(model_errors)]))) / step


def predicted_step(loop_model, cycles, step=PHASE_STEP):
    """Per-cycle phase error after a reference phase step, from model/response.py's error transfer.

    The transfer is sampled on a circle of radius 1.01 outside the unit circle, where the accumulators' poles at
    z = 1 do no harm, and the inverse transform is scaled back by 1.01^k."""
    points = 4096
    radius = 1.01
    angles = 2 * np.pi * np.arange(points) / points
    z = radius * np.exp(1j * angles)
    transfer = 1 / (1 + response.open_loop_z(loop_model, z))
    sequence = np.fft.ifft(step / (1 - 1 / z) * transfer).real * radius ** np.arange(points)
    return sequence[:cycles]


class Parts:
    """CPU seconds of each part of the bench, each part run alone so that the children's time is its own."""

    def __init__(self):
        self.seconds = {}

    def __call__(self, name, job):
        started = cpu_seconds()
        try:
            return job()
        finally:
            self.seconds[name] = self.seconds.get(name, 0.0) + cpu_seconds() - started


class NotRun(Exception):
    """A part that was not started, because a part that it needs failed or another part failed first."""


class Schedule:
    """The bench's parts, each on a thread of its own that starts once the parts that it needs have ended.

    Each part's ngspice runs are charged to its own ledger and wait for their turn under one limit of runs at once,
    in which a part added earlier goes first. Once a part fails no other part starts, and every failure is kept."""

    def __init__(self, runs):
        self.limit = spice.RunLimit(runs)
        self.failed = threading.Event()
        self.parts = []

    def add(self, name, job, *needs):
        """Start job, called with the results of needs, as the part name (None for a step of the bench's own
        arithmetic, which makes no runs). Returns its future."""
        future = concurrent.futures.Future()
        ledger = spice.Ledger()
        rank = len(self.parts)

        def body():
            spice.LEDGER.set(ledger)
            spice.TURN.set(lambda: self.limit.turn(rank))
            try:
                inputs = [need.result() for need in needs]
            except BaseException:
                future.set_exception(NotRun(f"{name or 'a step'} needs a part that failed"))
                return
            if self.failed.is_set():
                future.set_exception(NotRun(f"{name or 'a step'} was not started after a failure"))
                return
            try:
                future.set_result(job(*inputs))
            except BaseException as error:
                self.failed.set()
                future.set_exception(error)

        thread = threading.Thread(target=body, name=f"part {name or rank}")
        self.parts.append((name, future, ledger, thread))
        thread.start()
        return future

    def finish(self):
        """Wait for every part, and return the failures in the order that the parts were added."""
        for *_, thread in self.parts:
            thread.join()
        failures = [future.exception() for _, future, _, _ in self.parts]
        return [error for error in failures if error is not None and not isinstance(error, NotRun)]

    def ledgers(self):
        return {name: ledger for name, _, ledger, _ in self.parts if name is not None}


def end_gain(band, tap, fast, slow):
    """The fine gain at a band and tap from its fine word's ends, word 0 (fast) and 127 (slow)."""
    if not slow < fast:
        raise spice.SimError(f"band {band}, tap {tap}: fine word 127 gave {slow / 1e9:.4f} GHz against word 0's "
                             f"{fast / 1e9:.4f}, not slower")
    return {"band": band, "tap": tap, "gain": (slow - fast) / 127, "f": (slow + fast) / 2, "fast": fast, "slow": slow}


def point_job(point, folder, band, tap, word, guess=None, stop=TUNE_STOP):
    return lambda: tune_point(point, folder / f"b{band}_t{tap}_f{word}", band, tap, word, guess, stop=stop)


def band_curves(point, folder, stop=TUNE_STOP):
    """Each band's points at fine word 64 and taps 0, 64 and 127, {band: [point, ...]}, from the top tap down so
    that each run's largest step follows the tap above. Each run's frequency is read from TUNE_START to stop."""
    found = {}
    for k in reversed(range(len(CURVE_TAPS))):
        above = lambda band: 1.05 * found[(band, CURVE_TAPS[k + 1])]["f"] if k + 1 < len(CURVE_TAPS) else None
        jobs = [point_job(point, folder, band, CURVE_TAPS[k], 64, above(band), stop) for band in range(4)]
        for band, one in enumerate(parallel(jobs)):
            found[(band, CURVE_TAPS[k])] = one
    return {band: [found[(band, tap)] for tap in CURVE_TAPS] for band in range(4)}


def tuning_part(point, folder):
    run = lambda band, tap, word, guess=None: point_job(point, folder, band, tap, word, guess)

    curves = band_curves(point, folder)
    fmax, fmin = curves[0][-1]["f"], curves[3][0]["f"]
    if fmax < HIGH or fmin > LOW:
        raise spice.SimError(f"the codes span {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz, which misses 3.0 to 4.0 GHz")

    # fine-word ends at each N's codes and the tap above those of 3.0 and 4.0 GHz
    codes = {ndiv: codes_for(ndiv * F_REF, curves) for ndiv in DIVIDERS}
    wanted = {(band, tap + step, word): 1.1 * ndiv * F_REF for ndiv, (band, tap) in codes.items() for word in (0, 127)
              for step in ((0, 1) if ndiv in (12, 16) else (0,))}
    ends = dict(zip(sorted(wanted), parallel([run(*key, guess) for key, guess in sorted(wanted.items())])))
    gains = {ndiv: end_gain(band, tap, ends[(band, tap, 0)]["f"], ends[(band, tap, 127)]["f"]) for ndiv, (band, tap) in codes.items()}
    shares = {}
    for ndiv in (12, 16):
        band, tap = codes[ndiv]
        shares[ndiv] = overlap(ends[(band, tap, 127)]["f"], ends[(band, tap, 0)]["f"],
                               ends[(band, tap + 1, 127)]["f"], ends[(band, tap + 1, 0)]["f"])
    return {"curves": curves, "fmax": fmax, "fmin": fmin, "gains": gains, "overlap": shares,
            "points": [one for band in curves.values() for one in band] + list(ends.values())}


def lag_jobs(point, folder, codes):
    """Fine-word steps either way at codes (band, tap and word) for the gates' lag: the word pairs and the jobs for
    parallel."""
    # fine_t0, which the run records, must switch: between the word and 0, or the word and 64 above it below 16
    other = 0 if codes["word"] >= 16 else codes["word"] + LAG_WORDS
    steps = ((codes["word"], other), (other, codes["word"]))
    tmax = largest_step(1.1 * HIGH)
    jobs = [lambda first=first, late=late: regulator_run(point, folder / f"lag_{first}_{late}", codes["band"], codes["tap"], first,
                                                         tmax, stop=LAG_STOP, switch=(LAG_SWITCH, late)) for first, late in steps]
    return steps, jobs


def lag_readings(point, steps, runs):
    lags = []
    for (first, late), run in zip(steps, runs):
        switched = edges.crossings(run["times"], run["fine_t0"], point.vdd / 2, rising=late > first)
        if len(switched) != 1:
            raise edges.MeasureError(f"fine_t0 crossed mid-rail {len(switched)} times in the lag run, not once")
        rising = edges.crossings(run["times"], run["clock"], point.vdd / 2)
        tau, _, shift = parameters.fine_lag(rising[rising >= TUNE_START], switched[0])
        lags.append({"words": (first, late), "tau": tau, "shift": shift})
    # The gates turn on and off at different points of their RC, so each direction has its own delay. The model
    # takes one lag, the mean of the two.
    return {"tau": float(np.mean([one["tau"] for one in lags])), "steps": lags}


def exact_runs(point, folder, tuned):
    """Runs at the codes for 3.0 and 4.0 GHz, and fine-word steps either way at the 4.0 GHz codes for the gates' lag."""
    exact = {}
    for ndiv in (12, 16):
        one = tuned["gains"][ndiv]
        exact[ndiv] = dict(one, word=fine_word(ndiv * F_REF, one["fast"], one["slow"]))
    steps, lagged = lag_jobs(point, folder, exact[16])
    jobs = [lambda ndiv=ndiv: regulator_run(point, folder / f"exact{ndiv}", exact[ndiv]["band"], exact[ndiv]["tap"],
                                            exact[ndiv]["word"], largest_step(1.1 * ndiv * F_REF)) for ndiv in (12, 16)]
    low_run, high_run, *lag_runs = parallel(jobs + lagged)
    lag = lag_readings(point, steps, lag_runs)
    for ndiv, one in ((12, low_run), (16, high_run)):
        exact[ndiv]["f_run"] = frequency(one["times"], one["clock"], point.vdd, TUNE_START)
        exact[ndiv]["vreg"] = one["vreg_avg"]
        exact[ndiv]["record"] = (one["times"], one["clock"])
    return exact, lag


def band_ends(point, folder, curves, points, target=HIGH):
    """Every band's tap for target at fine word 64, among the bands whose curve reaches it, and the fine gain there
    from the fine word's ends. A run that points already holds is not made again. Returns {band: end_gain} and the
    runs made."""
    taps = band_taps(target, curves)
    known = {(one["band"], one["tap"], one["word"]): one for one in points}
    wanted = [(band, tap, word) for band, tap in taps.items() for word in (0, 127) if (band, tap, word) not in known]
    made = parallel([point_job(point, folder, *key, 1.1 * target) for key in wanted])
    known |= dict(zip(wanted, made))
    gains = {band: end_gain(band, tap, known[(band, tap, 0)]["f"], known[(band, tap, 127)]["f"]) for band, tap in taps.items()}
    return gains, made


def reset_loops(bands, tdc_step, tau, kp, ndiv=16):
    """The loop at N in each band with Kp (mantissa, shift) as the LOOP register resets it: {band: row} with the norm
    that lovat_cal's gain step reads, the one that it sets or keeps, and the loop with that norm and with norm 64."""
    if not bands:
        raise spice.SimError(f"no band reaches {ndiv * F_REF / 1e9:.1f} GHz at fine word 64")
    if not (np.isfinite(tdc_step) and tdc_step > 0 and np.isfinite(tau) and tau >= 0):
        raise spice.SimError(f"a TDC step of {tdc_step} s and a fine lag of {tau} s give no loop")
    mantissa, shift = kp
    rows = {}
    for band, one in sorted(bands.items()):
        if not (np.isfinite(one["gain"]) and one["gain"] < 0 and np.isfinite(one["f"]) and one["f"] > 0):
            raise spice.SimError(f"band {band}: a fine gain of {one['gain']} Hz at {one['f']} Hz gives no loop")
        model, norm, measured = response.loop_at(ndiv, one["gain"], one["f"], tdc_step, tau, mantissa, shift)
        unit = replace(model, kp=mantissa * 2 ** shift / 16)
        read, _ = response.gain_step(unit.gain)
        rows[band] = {key: one[key] for key in ("band", "tap", "gain", "f")} | {
            "fine_share": abs(one["gain"]) / one["f"], "per_lsb": model.per_lsb, "unit_gain": unit.gain, "read": read,
            "margin": response.norm_margin(read), "norm": norm, "measured": measured, "loop_gain": model.gain,
            "bandwidth": response.bandwidth(model), "peaking": response.peaking_db(model),
            "unit_bandwidth": response.bandwidth(unit), "unit_peaking": response.peaking_db(unit)}
        # the loop at the norm read, also where the range check refuses it
        if read > 0:
            at_read = replace(unit, kp=unit.kp * read / response.UNIT_NORM)
            rows[band] |= {"read_bandwidth": response.bandwidth(at_read), "read_peaking": response.peaking_db(at_read)}
    return rows


def reset_figures(rows):
    return {"bw_min": min(one["bandwidth"] for one in rows.values()), "bw_max": max(one["bandwidth"] for one in rows.values()),
            "peaking": max(one["peaking"] for one in rows.values()), "margin": min(one["margin"] for one in rows.values())}


def duty_part(point, folder, exact):
    """Spine buffer duty at 100 fF, driven by clk_dco as the runs at 3.0 and 4.0 GHz recorded it."""

    def one(ndiv):
        times, clock = exact[ndiv]["record"]
        run_folder = spice.prepare(folder / f"duty{ndiv}", point)
        rows = [f"+ {t:.6e} {v:.6f}" for t, v in zip(times, clock)]
        (run_folder / "clk_dco.spice").write_text("vdco clk_dco 0 pwl(\n" + "\n".join(rows) + " )\n")
        (run_folder / "buffer.params").write_text(f".param p_tstop={times[-1] * 1e9:.4f}n "
                                                  f"p_tmax={largest_step(exact[ndiv]['f_run']) * 1e12:.3f}p\n")
        (run_folder / "buf_dco.sp").write_text((spice.ROOT / "tb" / "buf_dco.sp").read_text())
        spice.run(run_folder / "buf_dco.sp", run_folder, minutes=10)
        spine_times, (_, spine) = edges.read_table(run_folder / "spine.txt", 2)
        return edges.duty_cycle(spine_times, spine, point.vdd / 2, after=DUTY_FROM)

    return dict(zip((12, 16), parallel([lambda ndiv=ndiv: one(ndiv) for ndiv in (12, 16)])))


def ripple_part(point, folder, exact, loop_16, vreg_gain):
    """Open-loop time error of the DCO for 2 mV on vdd, shaped by the loop's error transfer at 4.0 GHz.

    The transient runs, with the ring running, see every path from vdd. Each gives the time error of clk_dco, that
    of ring1 ahead of the restorer, and the ripple on vreg. What ring1's frequency does beyond what vreg explains is
    the direct gain from vdd to frequency, which has no memory of its own, and clk_dco less ring1 is the restorer's
    delay. The ac run, with the ring held, sees the path through vreg only; the largest direct gain and delay found
    are added to it over the whole band, magnitude to magnitude."""
    codes = exact[16]
    step = largest_step(1.1 * HIGH)
    jobs = [lambda fm=fm: ripple.transient(point, folder / f"ripple{fm / 1e6:.0f}", codes, fm, step) for fm in ripple.RUN_FREQUENCIES]
    transient = parallel(jobs)
    frequencies, transfer = ripple.small_signal(point, folder / "ripple_ac", codes)
    runs = np.array(ripple.RUN_FREQUENCIES)
    supply = -1j * ripple.AMPLITUDE
    clock = np.array([one["clock"][0] for one in transient])
    ring = np.array([one["ring"][0] for one in transient])
    vreg = np.array([one["vreg"][0] for one in transient]) / supply
    f_dco = np.array([one["f_dco"] for one in transient])
    direct = ripple.direct_gain(ripple.frequency_phasor(ring, runs, f_dco), vreg, vreg_gain)
    delay = (clock - ring) / supply
    worst, slowest = ripple.largest_gain(direct), float(np.max(np.abs(delay)))
    amplitude = ripple.swing_amplitude(transfer, frequencies, vreg_gain, worst, codes["f_run"], delay=slowest)
    error = lambda f: response.error_transfer(loop_16, f)
    return {"run_frequencies": runs, "run_amplitude": np.abs(clock), "run_error": np.array([one["clock"][1] for one in transient]),
            "ring_amplitude": np.abs(ring), "vreg": vreg, "run_pp": ripple.shaped_peak_to_peak(runs, np.abs(clock), error),
            "direct": direct, "direct_worst": worst, "delay": delay, "ac_frequencies": frequencies, "amplitude": amplitude,
            "vreg_only": ripple.swing_amplitude(transfer, frequencies, vreg_gain, 0.0, codes["f_run"]),
            "pp": ripple.shaped_peak_to_peak(frequencies, amplitude, error)}


def carry_part(point, folder, exact):
    """The fine word toggled every reference cycle across two carries, at 4.0 GHz's band and tap, one run a pair."""
    codes = exact[16]
    vtap, tmax = tap_voltage(point.vdd, codes["tap"]), largest_step(1.1 * HIGH)
    jobs = [lambda word=word: carry.run(point, folder / f"carry{word}", (word,), codes["band"], vtap, CARRY_STATIC, CARRY_CYCLES, tmax)
            for word in carry.PAIRS]
    periods = {word: one["periods"][word] for word, one in zip(carry.PAIRS, parallel(jobs))}
    errors, lsb = carry.carry_errors(periods)
    return {"periods": periods, "errors": errors, "lsb": lsb, "band": codes["band"], "tap": codes["tap"]}


def divider_limit(point, folder, fmax):
    """The divider speed bench at 1.2 times the top code's frequency, or the whole bench from 4 GHz if it fails there."""
    found = parameters.short_run(point, folder / "div_speed", "div_speed.sp", parameters.divider_speed_cut(1.2 * fmax), minutes=40)
    if found.get("fmax_ghz", 0.0) > 0:
        return found
    return parameters.short_run(point, folder / "div_speed_full", "div_speed.sp", [], minutes=120)


def model_step(folder, parameter_file, tau):
    """The model's 60 ps phase step from the parameter file, against model/response.py's prediction for the same
    codes, Kp and norm, and the model's lock from preset codes 0.1% off with a 60 ps phase error."""
    try:
        from model import run as model_run
    except ImportError:
        return None
    try:
        found = model_run.phase_step([parameter_file], folder / "model_step")
        preset = model_run.preset_lock(parameter_file, folder / "model_step", binary=found["binary"])
    except (model_run.ModelError, ValueError) as error:
        raise spice.SimError(f"the model's runs failed: {error}") from None
    table = parameters.read(parameter_file)
    mantissa, shift = found["kp"]
    linear = response.Loop(f_ref=table["f_ref"], ndiv=model_run.N, f_out=model_run.N * table["f_ref"], dco_gain=abs(found["gain"]),
                           tdc_step=table["tdc_step"], kp=mantissa * 2 ** shift / 16, fine_tau=tau)
    errors = np.asarray(found["errors"])[:PHASE_STEP_CYCLES]
    predicted = predicted_step(linear, len(errors), PHASE_STEP)
    return {"errors": errors, "predicted": predicted, "share": step_error(errors, predicted, PHASE_STEP), "codes": found["codes"],
            "preset": model_run.preset_lines(preset)}


def jitter_part(point, folder, loop_16, codes):
    try:
        from model import budget
    except ImportError:
        return None
    return budget.estimate(point, folder / "jitter", loop_16, codes)


# model parameters at one point
# The ramp's runs: every band at tap 64 as the band SAR probes it, the curve of the band that the loop takes, both
# fine-word steps at 4.0 GHz's tap, the ladder's levels and the LDO's step at each temperature
PROBE_TAP, PROBE_WORD = 64, 64


def level_jobs(point, folder):
    """The ladder's levels and pole and the LDO's step at the point, as jobs for tuning.parallel."""
    return [lambda: parameters.short_run(point, folder / "ladder", "ladder.sp", parameters.LADDER_LEVELS_CUT),
            lambda: parameters.short_run(point, folder / "ldo", "ldo.sp", parameters.LDO_STEP_CUT)]


def curve_job(point, folder, band, tap, guess=None):
    return lambda: tune_point(point, folder / f"b{band}_t{tap}_f{PROBE_WORD}", band, tap, PROBE_WORD, guess)


def band_choice(probes, target=HIGH):
    """The band that lovat_search's band SAR takes from its probes at tap 64, {band: frequency}."""
    band = 0
    for bit in (1, 0):
        if probes[band | 1 << bit] > target:
            band |= 1 << bit
    return band


def level_values(point, ladder_found, ldo_found):
    return parameters.ladder_levels(ladder_found, point.vdd) | parameters.ldo(ldo_found)


def dco_values(levels, curve, probes, band):
    """The DCO's fits for the file: band's own curve, and every other band scaled to its probe."""
    coefficients = parameters.band_curve(curve)
    return parameters.scaled_bands({band: coefficients}, {one: (probe["vreg"], probe["f"]) for one, probe in probes.items()}, band)


def tap_at(values, band, target=HIGH):
    """The tap of band nearest to target at fine word 64 on the fit, for the fine-word steps."""
    fits = [values[f"dco_b{band}_a{order}"] for order in range(3)]
    vreg = lambda tap: values["ladder_v0"] + values["ladder_v_step"] * tap + values["ladder_drift_v"] + values["ldo_offset"]
    at = lambda tap: sum(a * (vreg(tap) - parameters.VREG_CENTRE) ** k for k, a in enumerate(fits))
    return min(range(128), key=lambda tap: abs(at(tap) - target))


def fine_jobs(point, folder, band, tap):
    """Fine word 0 to 127 and back at 4 ns, at band and tap."""
    tmax = largest_step(1.1 * HIGH)
    return [lambda first=first, late=late: regulator_run(point, folder / f"lag_{first}_{late}", band, tap, first, tmax,
                                                         stop=LAG_STOP, switch=(LAG_SWITCH, late)) for first, late in ((0, 127), (127, 0))]


def fine_values(point, runs):
    readings = []
    for run, rising_step in zip(runs, (True, False)):
        switched = edges.crossings(run["times"], run["fine_t0"], point.vdd / 2, rising=rising_step)
        if len(switched) != 1:
            raise edges.MeasureError(f"fine_t0 crossed mid-rail {len(switched)} times in the fine-word step, not once")
        rising = edges.crossings(run["times"], run["clock"], point.vdd / 2)
        readings.append(parameters.fine_lag(rising[rising >= TUNE_START], switched[0]))
    return parameters.fine_pair(*readings)


def held_jobs(point, folder, reach):
    """The TDC, the divider's restart and its count at 1.2 times reach, and the ladder's release, at the point."""
    return [lambda: parameters.short_run(point, folder / "tdc", "tdc.sp", parameters.TDC_RAMP_CUT, minutes=30),
            lambda: parameters.short_run(point, folder / "div", "div.sp", parameters.DIVIDER_RESTART_CUT, minutes=30),
            lambda: parameters.short_run(point, folder / "div_speed", "div_speed.sp", parameters.divider_speed_cut(1.2 * reach), minutes=40),
            lambda: parameters.short_run(point, folder / "release", "ladder.sp", parameters.LADDER_RELEASE_CUT, minutes=30)]


def held_values(point, tdc_found, restart_found, speed_found, release_found):
    if speed_found.get("fmax_ghz", 0.0) <= 0:
        raise spice.SimError("the divider did not count N = 12 and 16 at 1.2 times the fastest code that the search "
                             "reaches")
    released = parameters.ladder_release(release_found, point.vdd, parameters.LADDER_RELEASE_CASES)
    return (parameters.tdc(tdc_found) | parameters.divider(speed_found, restart_found, 1 / HIGH)
            | {"ladder_release_v": released["ladder_release_v"]})


def temperature_values(point, folder, band=None, reference=None):
    """The figures that move with temperature, at the point: {key: value}, the band measured as a curve, the
    fastest frequency that a run gave (every one at fine word 64) and the summary that parameters.json keeps.

    Every band is probed at tap 64 and fine word 64 as the band SAR probes it, and the band that the SAR takes for
    4.0 GHz, or band if given, is measured at taps 0, 64 and 127. The other bands take that band's curve scaled to
    their own probe. Given reference, the summary of a run at another temperature, only band is measured, and each
    other band is the reference's fit moved by as much as band's own frequency at tap 64 has moved. The fine gain
    and lag come from fine-word steps at 4.0 GHz's tap, and the ladder and LDO from their own decks."""
    folder = Path(folder)
    if reference is None:
        # The tuning's ceiling is the fastest code, band 0 at tap 127, so three quarters of it is above every probe.
        ceiling = 0.75 * CEILING.get(point.process, max(CEILING.values()))
        jobs = [curve_job(point, folder / "tune", one, PROBE_TAP, ceiling) for one in range(4)] + level_jobs(point, folder)
        *probe_runs, ladder_found, ldo_found = parallel(jobs)
        probes = dict(enumerate(probe_runs))
        band = band_choice({one: run["f"] for one, run in probes.items()}) if band is None else band
        guesses = {0: probes[band]["f"], PROBE_TAP: ceiling, 127: 1.8 * probes[band]["f"]}
        ends = parallel([curve_job(point, folder / "tune", band, tap, guesses[tap]) for tap in (0, 127)])
        curve = [ends[0], probes[band], ends[1]]
    else:
        # The runs take the reference's largest steps, which trap integration's error on the frequency follows, so
        # that it moves nothing between temperatures.
        band = reference["band"]
        guesses = {one["tap"]: one["guess"] for one in reference["curve"]}
        jobs = [curve_job(point, folder / "tune", band, tap, guess) for tap, guess in guesses.items()]
        *curve, ladder_found, ldo_found = parallel(jobs + level_jobs(point, folder))
        probes = {band: curve[1]}
    levels = level_values(point, ladder_found, ldo_found)

    values = {"corner": point.name, "vdd": point.vdd, "temp_c": point.temp, "f_ref": F_REF} | levels
    if reference is None:
        values |= dco_values(levels, curve, probes, band)
    else:
        values |= dict(zip((f"dco_b{band}_a{order}" for order in range(3)), parameters.band_curve(curve)))
        moved = curve[1]["f"] / reference["curve"][1]["f"]
        values |= {f"dco_b{other}_a{order}": reference["values"][f"dco_b{other}_a{order}"] * moved
                   for other in range(4) if other != band for order in range(3)}
    tap = tap_at(values, band)
    values |= fine_values(point, parallel(fine_jobs(point, folder / "tune", band, tap)))
    summary = {"band": band, "fine_tap": tap, "probes": {one: run["f"] for one, run in probes.items()},
               "curve": [{key: one[key] for key in ("tap", "f", "vreg")} | {"guess": guesses[one["tap"]]} for one in curve],
               "values": values}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps(summary, indent=1))
    return values, summary, max(one["f"] for one in [*probes.values(), *curve])


def model_parameters(point, folder, band=None, held=None, reference=None):
    """The model's parameter file at the point (process, supply, temperature), from transistor runs, two at a time.

    band and reference go to temperature_values. held gives the TDC's, divider's and ladder release's figures
    measured elsewhere; without it they are measured at the point as well, the divider's count at 1.2 times the
    fastest run."""
    folder = Path(folder)
    values, _, reach = temperature_values(point, folder, band, reference)
    if held is None:
        held = held_values(point, *parallel(held_jobs(point, folder / "held", reach)))
    return parameters.write(folder / "lovat.params", values | held)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or (os.environ["SIGNOFF_DIR"] if spice.under_signoff() else spice.ROOT / "build" / "blocks" / point.name))
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    schedule = Schedule(RUNS_AT_ONCE)
    add = schedule.add

    # The tuning chain goes first because the jitter estimate waits for it, and the ladder's long run
    # starts beside it.
    tuned = add("tuning", lambda: tuning_part(point, folder / "tune"))
    ladder_found = add("ladder", lambda: parameters.short_run(point, folder / "ladder", "ladder.sp", parameters.LADDER_CUT))
    tdc_found = add("TDC", lambda: parameters.short_run(point, folder / "tdc", "tdc.sp", parameters.TDC_CUT, minutes=30))
    exact = add("exact codes and fine lag", lambda tuned: exact_runs(point, folder / "tune", tuned), tuned)
    linear = add(None, lambda tuned, exact, tdc_found: loop_model(tuned, *exact, tdc_found), tuned, exact, tdc_found)
    every_band = add("every band at 4.0 GHz", lambda tuned: band_ends(point, folder / "tune", tuned["curves"], tuned["points"]), tuned)
    at_reset = add(None, lambda every_band, exact, linear: reset_loops(every_band[0], linear["tdc"]["tdc_step"], exact[1]["tau"],
                                                                       reset_kp()), every_band, exact, linear)
    if point.name == "ss":
        jitter = add("jitter", lambda linear, exact: jitter_part(point, folder, linear["loop_16"], dict(exact[0][16])), linear, exact)
    speed_found = add("divider limit", lambda tuned: divider_limit(point, folder, tuned["fmax"]), tuned)
    restart_found = add("divider restart", lambda: parameters.short_run(point, folder / "div", "div.sp",
                                                                        parameters.DIVIDER_RESTART_CUT, minutes=30))
    ldo_found = add("LDO", lambda: parameters.short_run(point, folder / "ldo", "ldo.sp", parameters.LDO_CUT))
    rippled = add("ripple", lambda exact, linear: ripple_part(point, folder, exact[0], linear["loop_16"], linear["vreg_gain"]),
                  exact, linear)
    if point.name in CARRY_CORNERS:
        carried = add("fine carry", lambda exact: carry_part(point, folder / "tune", exact[0]), exact)
    duty = add("duty", lambda exact: duty_part(point, folder, exact[0]), exact)
    written = add(None, lambda *found: parameter_values(point, folder, *found), tuned, exact, linear, ladder_found, ldo_found,
                  speed_found, restart_found)
    stepped = add("model phase step", lambda written, exact: model_step(folder, written["file"], exact[1]["tau"]), written, exact)

    failures = schedule.finish()
    expected = [error for error in failures if isinstance(error, (spice.SimError, edges.MeasureError))]
    for error in expected:
        print(f"error: {error}", file=sys.stderr)
    for error in failures:
        if error not in expected:
            raise error
    if failures:
        return 1

    (exact, lag), linear, written = exact.result(), linear.result(), written.result()
    released = written["released"]
    report(point, folder, tuned.result(), exact, lag, written["values"], written["file"], linear["mantissa"], linear["shift"],
           linear["loops"], linear["rows"], rippled.result(), duty.result(), stepped.result(),
           jitter.result() if point.name == "ss" else None, linear["vreg_gain"],
           carried.result() if point.name in CARRY_CORNERS else None, (reset_kp(), at_reset.result(), every_band.result()[1]))
    print("ladder on transistors, one tap up from tap 0 and one down from tap 127, each bypassed for 4 ns: vref less its "
          "tap 4 ns after the bypass opens and 4 ns after the hold switch opens (tap steps): " + ", ".join(
              f"{case} {released['opened_lsb'][case]:+.3f} and {released['held_lsb'][case]:+.3f}" for case in parameters.LADDER_CASES))
    print(f"bypass_release_lsb = {released['worst_lsb']:.4f}")

    # each part's own ngspice runs, and the model's runs among the rest
    total = cpu_seconds() - started
    ledgers = schedule.ledgers()
    for name, ledger in ledgers.items():
        if ledger.runs:
            print(f"{name}: {ledger.seconds:.1f} CPU-s in {ledger.runs} ngspice run{'s' if ledger.runs > 1 else ''}")
    print(f"other child processes: {total - sum(ledger.seconds for ledger in ledgers.values()):.1f} CPU-s")
    print(f"cpu_s = {total:.1f}")
    return 0


def loop_model(tuned, exact, lag, tdc_found):
    """The loop at each N, with Kp chosen once for N = 16 and the norm that lovat_cal would set, and the DCO's gain
    to vreg at 4.0 GHz's codes from its band's fit."""
    tdc = parameters.tdc(tdc_found)
    fits = {}
    for band, points in tuned["curves"].items():
        fits |= dict(zip((f"dco_b{band}_a{order}" for order in range(3)), parameters.band_curve(points)))
    mantissa, shift, _ = loop.proportional_gain(tdc["tdc_step"], tuned["gains"][16]["gain"], HIGH)
    loops = {ndiv: response.loop_at(ndiv, one["gain"], one["f"], tdc["tdc_step"], lag["tau"], mantissa, shift)
             for ndiv, one in tuned["gains"].items()}
    rows = {ndiv: (response.bandwidth(model), response.peaking_db(model)) for ndiv, (model, _, _) in loops.items()}
    band = exact[16]["band"]
    centre = exact[16]["vreg"] - parameters.VREG_CENTRE
    vreg_gain = fits[f"dco_b{band}_a1"] + 2 * fits[f"dco_b{band}_a2"] * centre
    return {"tdc": tdc, "fits": fits, "mantissa": mantissa, "shift": shift, "loops": loops, "rows": rows,
            "loop_16": loops[16][0], "vreg_gain": vreg_gain}


def parameter_values(point, folder, tuned, exact, model, ladder_found, ldo_found, speed_found, restart_found):
    """The parameter file's figures, written to lovat.params, and the ladder's release."""
    lag = exact[1]
    values = {"corner": point.name, "vdd": point.vdd, "temp_c": point.temp, "f_ref": F_REF}
    released = parameters.ladder_release(ladder_found, point.vdd)
    values |= parameters.ladder(ladder_found, point.vdd) | parameters.ldo(ldo_found) | model["tdc"]
    values["ladder_release_v"] = released["ladder_release_v"]
    values |= parameters.divider(speed_found, restart_found, 1 / HIGH)
    values |= model["fits"]
    values["dco_fine_rel"] = tuned["gains"][16]["gain"] / tuned["gains"][16]["f"]
    values["dco_fine_tau"] = lag["tau"]
    return {"values": values, "file": parameters.write(folder / "lovat.params", values), "released": released}


def reset_lines(tdc_step, tau, kp, rows, made):
    mantissa, shift = kp
    figures = reset_figures(rows)
    lines = [f"loop at N = 16 with the LOOP register's reset Kp, {mantissa} x 2^{shift} / 16, in every band that reaches 4.0 GHz "
             f"at fine word 64 (model): fine gain from the fine word's ends at the band's tap ({len(made)} runs beside the "
             f"tuning's), TDC step {tdc_step * 1e12:.2f} ps, fine lag {tau * 1e9:.3f} ns, norm from lovat_cal's gain step"]
    for band, one in rows.items():
        lines.append(f"  band {band}, tap {one['tap']}: fine gain {one['fine_share'] * 100:.4f}% of {one['f'] / 1e9:.3f} GHz, loop "
                     f"gain {one['unit_gain']:.3f} a cycle at unit norm (64), the gain step reads norm {one['read']}, "
                     f"norm {one['norm']} set{'' if one['measured'] else ' after a failed step'}, margin {one['margin']:.3f}, bandwidth "
                     f"{one['bandwidth'] / 1e6:.2f} MHz, peaking {one['peaking']:.2f} dB")
    return lines + [f"reset_bw_min_mhz = {figures['bw_min'] / 1e6:.3f}", f"reset_bw_max_mhz = {figures['bw_max'] / 1e6:.3f}",
                    f"reset_peaking_db = {figures['peaking']:.3f}", f"reset_norm_margin = {figures['margin']:.3f}"]


def report(point, folder, tuned, exact, lag, values, parameter_file, mantissa, shift, loops, rows, rippled, duty, stepped,
           jitter, vreg_gain, carried=None, reset=None):
    gains = tuned["gains"]
    print(f"transistor runs at {point.name} ({point.vdd} V, {point.temp:g} C): regulator and DCO with vref at the tap's dc level")
    print(f"range: band 0 at tap 127 and band 3 at tap 0, fine word 64")
    print(f"fmax_ghz = {tuned['fmax'] / 1e9:.4f}")
    print(f"fmin_ghz = {tuned['fmin'] / 1e9:.4f}")
    for ndiv in (16, 12):
        print(f"overlap of taps {gains[ndiv]['tap']} and {gains[ndiv]['tap'] + 1} in band {gains[ndiv]['band']} "
              f"(near {ndiv * F_REF / 1e9:.1f} GHz): {tuned['overlap'][ndiv] * 100:.1f}% of the fine range")
    print(f"overlap_pct = {min(tuned['overlap'].values()) * 100:.2f}")
    for one in lag["steps"]:
        print(f"fine word {one['words'][0]} to {one['words'][1]} at 4.0 GHz's band and tap: {one['shift'] / 1e6:+.1f} MHz, "
              f"{one['tau'] * 1e9:.3f} ns mean delay")
    print(f"model parameters from the corner's transistor runs: {parameter_file}")

    print("loop model (model/response.py) fed by the transistor runs: DCO gain at each N's codes, TDC step "
          f"{values['tdc_step'] * 1e12:.2f} ps, fine lag {lag['tau'] * 1e9:.3f} ns, Kp {mantissa}x2^{shift}/16 chosen for "
          "N = 16, norm from lovat_cal's gain step")
    for ndiv, (model, norm, measured) in loops.items():
        one = gains[ndiv]
        bandwidth, peaking = rows[ndiv]
        print(f"  at N {ndiv}: band {one['band']}, tap {one['tap']}, {one['gain'] / 1e6:.3f} MHz per fine LSB at "
              f"{one['f'] / 1e9:.3f} GHz, norm {norm}{'' if measured else ' (after a failed gain step)'}, loop gain "
              f"{model.gain:.3f}, bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
    bandwidths = [row[0] for row in rows.values()]
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"peaking_db = {max(row[1] for row in rows.values()):.3f}")
    if reset is not None:
        for line in reset_lines(values["tdc_step"], lag["tau"], *reset):
            print(line)

    print(f"supply ripple, 2 mV on vdd, regulator and DCO on transistors at 4.0 GHz's codes (band {exact[16]['band']}, "
          f"tap {exact[16]['tap']}, word {exact[16]['word']}), shaped by the model's error transfer at N = 16")
    for k, fm in enumerate(rippled["run_frequencies"]):
        direct, delay = rippled["direct"][k], rippled["delay"][k]
        print(f"  transient at {fm / 1e6:.0f} MHz (ring running, vref from a source, one ripple period): open-loop time error "
              f"{rippled['run_amplitude'][k] * 1e12:.3f} +- {rippled['run_error'][k] * 1e12:.3f} ps at clk_dco, "
              f"{rippled['run_pp'][k] * 1e12:.2f} ps pp at the output; ring1 {rippled['ring_amplitude'][k] * 1e12:.3f} ps, vreg over vdd "
              f"{abs(rippled['vreg'][k]) * 1e3:.2f}e-3; beyond vreg {direct.real / 1e9:+.3f}{direct.imag / 1e9:+.3f}j GHz/V, "
              f"restorer {delay.real * 1e12:+.1f}{delay.imag * 1e12:+.1f}j ps/V")
    worst = int(np.argmax(rippled["pp"]))
    at = rippled["ac_frequencies"][worst]
    print(f"  ac run (ladder in, ring held) from 1 to 100 MHz at 20 points a decade: vreg over vdd times the DCO's {vreg_gain / 1e9:.2f} "
          f"GHz/V, plus the largest direct gain and restorer delay of the transients: worst {rippled['pp'][worst] * 1e12:.2f} ps pp at "
          f"{at / 1e6:.2f} MHz (open loop {rippled['amplitude'][worst] * 1e12:.2f} ps, of which vreg alone {rippled['vreg_only'][worst] * 1e12:.2f} ps)")
    print(f"direct_gain_ghz_v = {rippled['direct_worst'] / 1e9:.4f}")
    print(f"ripple_pp_ps = {max(np.max(rippled['run_pp']), np.max(rippled['pp'])) * 1e12:.3f}")

    if carried is not None:
        print(f"fine carries at 4.0 GHz's codes (band {carried['band']}, tap {carried['tap']}), regulator and DCO on transistors "
              f"with vref from a source, the word toggled every reference cycle, fine LSB {carried['lsb'] * 1e15:.2f} fs of period")
        for line in carry.report(carried):
            print("  " + line if not line.startswith("carry_error_lsb") else line)

    print("spine buffer on transistors at 100 fF, driven by clk_dco as recorded at 3.0 and 4.0 GHz's codes: duty "
          f"{duty[12] * 100:.2f}% at {exact[12]['f_run'] / 1e9:.3f} GHz and {duty[16] * 100:.2f}% at {exact[16]['f_run'] / 1e9:.3f} GHz")
    print(f"duty_min_pct = {min(duty.values()) * 100:.3f}")
    print(f"duty_max_pct = {max(duty.values()) * 100:.3f}")

    if stepped is None:
        print("the model's 60 ps phase step is not run: the model's runner (model/run.py) is not in this tree")
    else:
        band, tap, word = stepped["codes"]
        print(f"real-number model fed by the parameter file, 60 ps phase step at N = 16 (band {band}, tap {tap}, word {word}), "
              f"against model/response.py over {len(stepped['errors'])} reference cycles: largest difference "
              f"{stepped['share'] * PHASE_STEP * 1e12:.2f} ps")
        print("  model (ps): " + " ".join(f"{e * 1e12:.1f}" for e in stepped["errors"][:16]))
        print("  linear (ps): " + " ".join(f"{e * 1e12:.1f}" for e in stepped["predicted"][:16]))
        print(f"phase_step_diff_pct = {stepped['share'] * 100:.2f}")
        for line in stepped["preset"]:
            print(line)
    if point.name == "ss":
        if jitter is None:
            print("jitter is not estimated: model/budget.py is not in this tree")
        else:
            from model import budget

            for line in budget.lines(point, jitter):
                print(line)

    summary = {"corner": point.name, "points": [{key: one[key] for key in ("band", "tap", "word", "f", "vreg")} for one in tuned["points"]],
               "gains": {str(ndiv): one for ndiv, one in gains.items()}, "parameters": values,
               "rows": {str(ndiv): list(row) for ndiv, row in rows.items()}}
    if reset is not None:
        kp, at_reset, made = reset
        summary["reset"] = {"kp": list(kp), "bands": {str(band): one for band, one in at_reset.items()},
                            "runs": [{key: one[key] for key in ("band", "tap", "word", "f", "vreg")} for one in made]} | reset_figures(at_reset)
    (folder / "blocks.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    sys.exit(main())
