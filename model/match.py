"""The model against the loop bench's own transistor runs, compared edge by edge at one corner.

The loop bench makes the model's parameter file from its own tuning, fine lag and TDC runs, then runs the model's
track start with the same codes, Kp and registers as each of its two runs and with the restart's landing moved so
that the model passes through the run's own phase error. What the comparison leaves out is in LEFT_OUT."""

import math
from pathlib import Path

import numpy as np

from sim import cosim, edges, parameters, tuning

from . import params, run

PHASE_STEP = 60e-12
# The settling run's oscillator follows the buffered fine word within its own time step, so the model's lag for it
# is set far below a DCO period.
BEHAVIOURAL_LAG = 1e-12
LANDING_TOLERANCE = 0.5e-12
# The model runs its reference from 1 us, and this much past the restart is more than the track start needs.
STOP_US = 5
LEFT_OUT = ("the settling run's oscillator and divider are behavioural (a d_osc linear in the fine word, with no "
            "restart), so its comparison covers the TDC on transistors and the co-simulated logic, not the ring, "
            "regulator and divider; only the ten-cycle run has those on transistors, over its ten periods; the model's "
            "DCO is given no vreg dependence, because the tap stays at its preset in both runs, so the regulator and the "
            "ladder bypass's release step are not modelled; the model's TDC has no hysteresis, though its flops keep their last "
            "bit over a few ps of timing (the bench prints the widths); the edges before the model's restart lands are "
            "not compared")

# Register inputs that the co-simulation wrapper ties off, as the model's register block takes them. The wrapper's
# fd_sleep of 4095 cycles is 255 x 16 = 4080 in the register, far beyond either run.
TIED = {"norm_enable": 0, "fd_outer": 255, "fd_sleep": 255, "slip_limit": 0, "saturation_limit": 0}
RENAMED = {"preset_band": "band", "preset_tap": "tap", "preset_fine": "fine"}
PLUSARGS = {"track_start", "ndiv", "band", "tap", "fine", "bypass_cycles", "kp_mant", "kp_shift", "norm", "norm_enable",
            "gear_kp", "gear_ki", "gear_cycles", "fd_log2m", "fd_log2m_long", "fd_deadzone", "fd_outer", "fd_sleep",
            "window_low", "window_high", "ratio_up", "ratio_down", "lock_window", "lock_count", "slip_limit",
            "saturation_limit"}


class MatchError(edges.MeasureError):
    """A comparison that can't be made from the records that it was given."""


def parameter_table(point, tuned, tdc, lag, f_ref, ndiv):
    """The model's parameter file as a dict, from the loop bench's tuning at its preset, the fine lag and the TDC run.

    Every band gets the tuned straight line in the fine word with no vreg term, and the regulator's entries only set
    vreg, so they take the tuning deck's tap levels and a lag of one reference period."""
    try:
        f_preset, gain, word, tap, vreg = (float(tuned[key]) for key in ("f", "gain", "word", "tap", "vreg"))
    except (KeyError, TypeError, ValueError) as error:
        raise MatchError(f"the tuning gave no usable {error}") from None
    at_mid = f_preset + gain * (64 - word)
    if not (all(map(math.isfinite, (f_preset, gain, at_mid, lag))) and at_mid > 0 and gain != 0 and lag > 0):
        raise MatchError(f"the tuning ({f_preset:g} Hz, {gain:g} Hz a fine LSB) or the lag ({lag:g} s) can't make a DCO")
    period = 1 / f_ref
    table = {"corner": point.name, "vdd": point.vdd, "temp_c": point.temp, "f_ref": f_ref,
             "ladder_v0": tuning.tap_voltage(point.vdd, 0),
             "ladder_v_step": (tuning.tap_voltage(point.vdd, 127) - tuning.tap_voltage(point.vdd, 0)) / 127,
             "ladder_tau": period, "ladder_drift_v": 0.0, "ladder_release_v": 0.0,
             "ldo_offset": vreg - tuning.tap_voltage(point.vdd, tap), "ldo_tau": period}
    for band in range(params.BANDS):
        table |= {f"dco_b{band}_a0": at_mid, f"dco_b{band}_a1": 0.0, f"dco_b{band}_a2": 0.0}
    table |= {"dco_fine_rel": gain / at_mid, "dco_fine_tau": lag}

    # The landing is placed by the bench, so the restart window only sets where the divider would have put it.
    fastest = max(at_mid * (1 + gain / at_mid * (end - 64)) for end in (0, 127))
    table |= {"div_fmax": 2 * fastest, "div_restart_early": 0.0, "div_restart_late": 0.5 / (ndiv * f_ref)}
    try:
        table |= parameters.tdc(tdc)
    except Exception as error:
        raise MatchError(f"the TDC run can't feed the model: {error}") from None
    return table


def write_table(path, table):
    """Write the table and read it back through the model's own reader, which fails on anything it can't take."""
    path = Path(path)
    params.write(path, table)
    params.read(path)
    return path


def model_options(registers, landing, cycles, f_ref):
    """The model's plusargs for a track start with the run's registers, the restart's landing (s) and a record
    of cycles reference edges from the landing."""
    found = {**cosim.DEFAULTS, **TIED}
    for name, value in registers.items():
        found[RENAMED.get(name, name)] = int(value)
    unknown = set(found) - PLUSARGS
    if unknown:
        raise MatchError(f"the model takes no register {', '.join(sorted(unknown))}")
    if cycles < 1 or not math.isfinite(landing):
        raise MatchError(f"a record of {cycles} edges from a landing at {landing} s can't be run")
    # the record counts from the launching edge, one period before the landing, and its last edge needs one more
    found |= {"landing_fs": round(landing * 1e15), "record_ns": math.ceil((cycles + 2) / f_ref * 1e9), "stop_us": STOP_US,
              "phase": 0}
    return found


def landing_index(ref_edges, word_times, words, restart_cycles, start_word):
    """Index, in a run's own reference edges, of the edge that matches the model's restart landing.

    It is found from the first move of the fine word after the first reference edge: the PI closes restart_cycles
    edges after the launching edge, which is one before the landing, and moves the word right after it. Neither run
    shows the landing itself, because the settling run's divider ignores the restart and the ten-cycle run moves its
    reference around it. The index is negative where the run's record starts after the landing."""
    ref_edges, word_times, words = (np.asarray(x, dtype=float) for x in (ref_edges, word_times, words))
    if len(ref_edges) < 2 or word_times.shape != words.shape or len(words) < 2 or not np.all(np.isfinite(words)):
        raise MatchError("a landing needs two or more reference edges and a fine word record")
    after = word_times >= ref_edges[0]
    if not np.any(after):
        raise MatchError("the fine word record ends before the first reference edge")
    levels = np.round(words[after])
    if levels[0] != start_word:
        raise MatchError(f"the fine word was {levels[0]:.0f} at the first reference edge, not the preset {start_word}")
    moved = np.nonzero(levels != levels[0])[0]
    if len(moved) == 0:
        raise MatchError("the fine word never moved, so the PI never closed")
    closing = int(np.searchsorted(ref_edges, word_times[after][moved[0]])) - 1
    return closing - (restart_cycles - 1)


def worst_difference(model_errors, run_errors):
    """Largest absolute difference of two phase error records of equal length. Returns it and its index."""
    model_errors, run_errors = (np.asarray(x, dtype=float) for x in (model_errors, run_errors))
    if model_errors.ndim != 1 or model_errors.shape != run_errors.shape or model_errors.size == 0:
        raise MatchError(f"the records to compare have {model_errors.shape} and {run_errors.shape} edges")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(run_errors))):
        raise MatchError("a record to compare has an edge with no phase error")
    differences = np.abs(model_errors - run_errors)
    index = int(np.argmax(differences))
    return float(differences[index]), index


def comparison(name, times, run_errors, model_errors, first):
    """Figures of one comparison: run_errors from index first on against model_errors from its start."""
    worst, index = worst_difference(model_errors, run_errors[first:first + len(model_errors)])
    at = first + index
    return {"name": name, "first": first, "count": len(model_errors), "worst": worst, "pct": 100 * worst / PHASE_STEP,
            "edge": at, "at": float(times[at]), "model": float(model_errors[index]), "run": float(run_errors[at]),
            "model_errors": [float(e) for e in model_errors]}


def worse(*parts):
    """The part with the largest share of the step, the first of equals."""
    if not parts:
        raise MatchError("no comparison to judge")
    return max(parts, key=lambda part: part["pct"])


def run_model(binary, table, folder, registers, landing, cycles, f_ref):
    """The model's track start; returns the phase errors of cycles reference edges from the restart's landing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    file = write_table(folder / "loop_model.params", table)
    figures = run.simulate(binary, [file], "track_start", folder, model_options(registers, landing, cycles, f_ref))
    if figures.get("unpaired", 1) != 0:
        raise MatchError(f"{folder.name}: a model reference edge had no divided edge within half a period")
    times, errors = run.read_errors(folder / "errors.txt")
    if len(errors) < cycles:
        raise MatchError(f"{folder.name}: the model recorded {len(errors)} edges, fewer than {cycles}")
    if "restart_ns" in figures and abs(times[0] - figures["restart_ns"] * 1e-9 - 1 / f_ref) > 0.1 / f_ref:
        raise MatchError(f"{folder.name}: the model's record does not start at the edge after the restart")
    return np.asarray(errors[:cycles])


def match_settling(binary, table, folder, registers, settled, restart_cycles, f_ref):
    """The settling run from the model's landing to its end against the model with the behavioural oscillator's lag."""
    times, run_errors = np.asarray(settled["edges"]), np.asarray(settled["errors"])
    first = landing_index(times, settled["word_times"], settled["words"], restart_cycles, registers["preset_fine"])
    if first < 0:
        raise MatchError(f"the settling run's fine word moved after edge {first + restart_cycles - 1}, before a restart "
                         "could have landed")
    cycles = len(run_errors) - first
    model_errors = run_model(binary, dict(table, dco_fine_tau=BEHAVIOURAL_LAG), folder, registers, run_errors[first], cycles,
                             f_ref)
    if abs(model_errors[0] - run_errors[first]) > LANDING_TOLERANCE:
        raise MatchError(f"the model landed at {model_errors[0] * 1e12:.2f} ps, not the settling run's "
                         f"{run_errors[first] * 1e12:.2f} ps")
    return comparison("settling", times, run_errors, model_errors, first)


def match_transistor(binary, table, folder, registers, locked, restart_cycles, f_ref):
    """The ten-cycle run's judged edges against the model started from its first judged error.

    The run moves its reference after the landing, so only the judged edges are compared. Until the PI acts the
    model's error drifts by its own divided period, so its landing is set back by that drift."""
    times, run_errors = np.asarray(locked["edges"]), np.asarray(locked["errors"])
    skip = -landing_index(times, locked["word_times"], locked["words"], restart_cycles, registers["preset_fine"])
    if skip < 0:
        raise MatchError(f"the ten-cycle run's judged edges start {-skip} edges before the model's landing")
    divided = registers["ndiv"] / params.frequency(table, registers["preset_band"], registers["preset_tap"],
                                                   registers["preset_fine"])
    landing = run_errors[0] - skip * (divided - 1 / f_ref)
    model_errors = run_model(binary, table, folder, registers, landing, skip + len(run_errors), f_ref)[skip:]
    if abs(model_errors[0] - run_errors[0]) > LANDING_TOLERANCE:
        raise MatchError(f"the model reached the first judged edge at {model_errors[0] * 1e12:.2f} ps, not the run's "
                         f"{run_errors[0] * 1e12:.2f} ps")
    return comparison("ten-cycle", times, run_errors, model_errors, 0)


def report_lines(parts):
    """One line a comparison, the figures, and what the comparison leaves out."""
    lines = []
    for part in parts:
        lines.append(f"model against the {part['name']} run: {part['count']} edges from edge {part['first']}, largest "
                     f"difference {part['worst'] * 1e12:.2f} ps at edge {part['edge']} ({part['at'] * 1e9:.2f} ns), model "
                     f"{part['model'] * 1e12:.2f} ps against the run's {part['run'] * 1e12:.2f} ps")
    named = {"settling": "model_error_settle_pct", "ten-cycle": "model_error_transistor_pct"}
    for part in parts:
        lines.append(f"{named[part['name']]} = {part['pct']:.3f}")
    if len(parts) == 2:
        worst = worse(*parts)
        lines.append(f"the worse comparison is the {worst['name']} run's, at edge {worst['edge']}")
        lines.append(f"model_error_pct = {worst['pct']:.3f}")
    lines.append("left out of the model match: " + LEFT_OUT)
    return lines
