"""Closed-loop bench at one corner.

The oscillator is tuned on its transistors (regulator and DCO) at the corner, and the preset codes and Kp follow from
those runs and the TDC bench. Two runs then stand in for the whole transistor loop: the settling run closes the loop
from a 60 ps phase error with a behavioural oscillator and divider fitted to the tuning runs, the TDC on transistors
and the logic co-simulated; the transistor run puts every analog block on transistors for ten reference cycles,
started in lock. The real-number model, fed by this bench's own runs, then follows each run from its own phase error
and is compared with it edge by edge. The settling run's oscillator and divider are behavioural, so only the ten-cycle
run compares the model with the ring, regulator and divider on transistors. python3 -m bench.loop [--corner tt]"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from model import match, params, run
from model.loop import F_REF, LATENCY, N, proportional_gain
from sim import cosim, edges, parameters, spice, tuning

from . import mismatch

T_REF = 1 / F_REF
TARGET = N * F_REF
PHASE_STEP = 60e-12
LOCK_WINDOW = 20e-12
LOCK_BY = 160e-9
# The TDC's flops stop ngspice at their first edge with a largest step of 3 ps or more.
TSTEP = f"{tuning.LOOP_STEP * 1e12:g}p"
# Where the transistor run starts the divided clock against the reference, inside the lock window.
START_ERROR = 16e-12
TRANSISTOR_CYCLES = 10
# The transistor deck's supplies come up in RAMP with vref and the fine gates at their working levels and the
# ring held, and the ring is released at ENABLE. At PROBE the run reads the ring's period over the last SPAN,
# which is then within about 0.01% of its value some ns later, and places the reference against the divided
# clock from one reference edge that came at REFERENCE_FIRST.
RAMP = 50e-12
ENABLE = 1e-9
PROBE = 6.5e-9
SPAN = 1.5e-9
REFERENCE_FIRST = PROBE - 0.75 * T_REF
# the first judged edge comes at least MARGIN after the probe, and the run ends TAIL after its last one
MARGIN = 0.1e-9
TAIL = 0.5e-9
# After a divider restart the first counted edge lands within a DCO period before the next reference edge, or
# up to the divider's delay (0.14 ns at ss) after it, so the run reads it this long after that edge.
LANDING = 0.3e-9
FULL_RUN = 250e-9
# Corners at which sign-off runs the two runs
LOOP_CORNERS = ("tt", "ss", "ff")

RUSAGE_TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)
RUSAGE_POINTS = re.compile(r"^Transient timepoints = (\d+)", re.M)


def run_cost(log, simulated):
    """CPU seconds and time points of one ngspice run, from its rusage lines, and their rate a simulated ns."""
    seconds, points = RUSAGE_TIME.search(log), RUSAGE_POINTS.search(log)
    if not seconds or not points:
        raise spice.SimError("the run's log has no rusage lines, so its cost can't be given")
    cost = {"cpu_s": float(seconds.group(1)), "points": int(points.group(1))}
    cost["cpu_s_per_ns"] = cost["cpu_s"] / (simulated * 1e9)
    cost["points_per_ns"] = cost["points"] / (simulated * 1e9)
    return cost


# The fine word steps to 0 and back at the preset codes, as in the blocks bench, and each direction's lag is timed.
LAG_SWITCH, LAG_STOP = 4e-9, 12e-9


def fine_lag(point, folder, tuned):
    """The mean of the fine gates' lags up and down at the preset codes, from two tuning-deck runs."""
    word = tuned["word"]
    other = 0 if word >= 16 else word + 64
    fastest = max(tuned["f"] + tuned["gain"] * (end - word) for end in (word, other))
    steps = ((word, other), (other, word))
    runs = tuning.parallel([lambda first=first, late=late: tuning.regulator_run(
        point, folder / f"lag_{first}_{late}", tuned["band"], tuned["tap"], first, tuning.largest_step(1.1 * fastest),
        stop=LAG_STOP, switch=(LAG_SWITCH, late)) for first, late in steps])
    lags = []
    for (first, late), one in zip(steps, runs):
        switched = edges.crossings(one["times"], one["fine_t0"], point.vdd / 2, rising=late > first)
        if len(switched) != 1:
            raise edges.MeasureError(f"fine_t0 crossed mid-rail {len(switched)} times in the lag run, not once")
        rising = edges.crossings(one["times"], one["clock"], point.vdd / 2)
        lags.append(parameters.fine_lag(rising[rising >= tuning.TUNE_START], switched[0])[0])
    return float(np.mean(lags)), lags


def proportional_in_force(mantissa, shift, cycles):
    """Fine LSBs a TDC LSB that the PI applies over a run of cycles judged periods from its closing. registers()
    leaves the acquisition gear at the register block's reset values, and while the run lies inside gear_cycles
    the gear multiplies Kp by 2^gear_kp."""
    kp = mantissa * 2 ** shift / 16
    if cycles <= cosim.DEFAULTS["gear_cycles"]:
        kp *= 2 ** cosim.DEFAULTS["gear_kp"]
    return kp


def registers(tuned, mantissa, shift):
    return {"track_start": 1, "ndiv": N, "preset_band": tuned["band"], "preset_tap": tuned["tap"], "preset_fine": tuned["word"],
            "kp_mant": mantissa, "kp_shift": shift, "norm": 64, "window_low": 0, "window_high": 127, "ratio_up": 0,
            "ratio_down": 0, "bypass_cycles": 0, "fd_log2m": 4, "fd_log2m_long": 8, "fd_deadzone": 2, "lock_window": 4,
            "lock_count": 8}


def reset_outputs(tuned):
    """The logic's driven outputs while it is held in reset, which the bridges give at the operating point."""
    word = tuned["word"]
    return {"ldo_en": 1, "bypass": 1, "restart": 0, "band": tuned["band"], "s": N - 12, "sel": 1 << tuned["tap"],
            "fine_t": sum(1 << k for k in range(7) if word // 16 > k), "fine_b": word & 15}


def _loads(folder):
    shutil.copy(spice.ROOT / "tb" / "loop_loads.spice", folder / "loop_loads.spice")


def _params(folder, params):
    (folder / "loop.params").write_text(".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")


def divider_phase(first_rise):
    """d_osc's init_phase in degrees for a first rising edge at first_rise, in reference periods of the model.

    d_osc's output is low from phase 0 to half a cycle and high from there, so its output rises at 180 degrees."""
    return (180 - 360 * first_rise * F_REF) % 360


def settle(point, folder, tuned, mantissa, shift, offset=0.0, release=True):
    """The settling run. Returns its phase errors, the figures and the run's cost.

    offset is subtracted from the divided clock's starting phase, so that the error at the TDC pins starts at 60 ps.
    A run held in reset stops just after the first reference edge, whose error is all that it is for; a released
    run goes one reference period past LOCK_BY, so two edges are judged for the error after lock."""
    folder = spice.prepare(folder, point)
    first_edge = 1e-9
    f_preset = tuned["f"]
    stop = first_edge + (LOCK_BY + T_REF if release else 0.0) + 0.5e-9
    _params(folder, {"p_fref": F_REF, "p_ndiv": N, "p_ref_first": f"{first_edge * 1e9:g}n",
                     "p_div_phase": divider_phase(first_edge + PHASE_STEP - offset), "p_f0": f_preset, "p_kfine": tuned["gain"],
                     "p_fpreset": tuned["word"], "p_release": "0.7n" if release else f"{stop * 1e9 + 1:.3f}n",
                     "p_tstep": TSTEP, "p_tstop": f"{stop * 1e9:.3f}n"})
    (folder / "logic.spice").write_text(cosim.block(
        registers(tuned, mantissa, shift),
        {"rst_n": "rst_n", "ref_clk": "ref", "div_clk": "div_clk", "tdc_q": [f"q{k}" for k in range(40)]},
        {"fine_t": ("BUFx2_ASAP7_75t_L", [f"fine_t{k}" for k in range(7)]),
         "fine_b": ("BUFx2_ASAP7_75t_L", [f"fine_b{k}" for k in range(4)])}, initial=reset_outputs(tuned)))
    shutil.copy(spice.ROOT / "tb" / "loop_settle.sp", folder / "loop_settle.sp")
    _loads(folder)
    log = spice.run(folder / "loop_settle.sp", folder, minutes=120)
    times, (ref, div, word) = edges.read_table(folder / "edges.txt", 3)
    found = figures(times, ref, div, word, point.vdd, judge=release)
    found.update(cost=run_cost(log, stop), word_times=times, words=word)
    return found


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


def fine_words(times, lines, vdd):
    """The fine word at each time point from the eleven lines at the DCO's pins (seven thermometer, four binary)."""
    if len(lines) != 11:
        raise edges.MeasureError(f"a fine word needs 11 lines, not {len(lines)}")
    high = [np.asarray(line) > vdd / 2 for line in lines]
    return 16 * sum(high[:7]).astype(int) + sum(bit.astype(int) << k for k, bit in enumerate(high[7:]))


def transistor_figures(times, ref, div, clock, word_times, words, vdd, first, cycles, least):
    """Count and sign figures of the transistor run from the reference edge at first on.

    Each divided period must hold N DCO cycles. The correction to the phase error at a reference edge is the fine word
    LATENCY periods later, against the word in force at first."""
    # The divided clock gives a stray edge as the supplies come up, and the ring starts later, so only edges from
    # half a period before first on are paired.
    ref_edges = edges.crossings(times, ref, vdd / 2)
    div_edges = edges.crossings(times, div, vdd / 2)
    fast_edges = edges.crossings(times, clock, vdd / 2)
    at, errors = edges.phase_errors(ref_edges[ref_edges >= first - T_REF / 4], div_edges[div_edges >= first - T_REF / 2], T_REF)
    if len(at) < cycles + 1:
        raise edges.MeasureError(f"the run has {len(at)} reference edges from {first * 1e9:.1f} ns on, fewer than {cycles + 1}")
    at, errors = at[:cycles + 1], errors[:cycles + 1]
    paired = div_edges[np.argmin(np.abs(div_edges[None, :] - at[:, None]), axis=1)]
    wrong_counts, counts = edges.count_errors(fast_edges, paired, N)
    sample = lambda t: words[min(np.searchsorted(word_times, t), len(words) - 1)]
    start_word = sample(first - T_REF / 2)
    judged_at = at + (LATENCY + 0.5) * T_REF
    inside = judged_at < word_times[-1]
    corrections = np.array([sample(t) - start_word for t in judged_at[inside]], dtype=float)
    wrong_signs, judged = edges.sign_errors(errors[inside], corrections, least)
    return {"edges": at, "errors": errors, "counts": counts, "count_errors": wrong_counts, "corrections": corrections,
            "sign_errors": wrong_signs, "judged": judged, "start_word": int(start_word)}


def restart_cycles(text=None):
    """Reference cycles from the edge that launches a divider restart to the one at which the PI closes, from the
    sequencer's RESTART_CYCLES and CLOSE_DELAY."""
    text = text if text is not None else (spice.ROOT / "rtl" / "lovat_seq.sv").read_text()
    found = {name: re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text) for name in ("RESTART_CYCLES", "CLOSE_DELAY")}
    if not all(found.values()):
        raise spice.SimError("the sequencer states no RESTART_CYCLES or no CLOSE_DELAY")
    return sum(int(match.group(1)) for match in found.values())


def transistor_params(cycles):
    # The control section ends the run. The bound leaves room for a logic that holds some 16 cycles before it restarts
    # the divider.
    bound = PROBE + MARGIN + (cycles + 16 + restart_cycles()) * T_REF + TAIL
    return {"p_fref": F_REF, "p_ramp": f"{RAMP * 1e12:g}p", "p_enable": f"{ENABLE * 1e9:.4f}n",
            "p_ref_first": f"{REFERENCE_FIRST * 1e9:.4f}n", "p_tstep": TSTEP, "p_tstop": f"{bound * 1e9:.4f}n"}


def control_lines(point, start_error, cycles):
    """loop_control.spice: the constants of tb/loop_transistor.sp's control section."""
    control = {"c_probe": PROBE, "c_tref": T_REF, "c_vdd": point.vdd, "c_vmid": point.vdd / 2, "c_rise": 20e-12,
               "c_high": T_REF / 2 - 20e-12, "c_start_error": start_error, "c_cycles": cycles,
               "c_ref_first": REFERENCE_FIRST, "c_margin": MARGIN, "c_tail": TAIL, "c_span": SPAN, "c_ndiv": N,
               "c_landing": LANDING, "c_restart_cycles": restart_cycles()}
    return "".join(f"let {name} = {value:.9g}\n" for name, value in control.items())


def transistor(point, folder, tuned, mantissa, shift, start_error, cycles):
    """The whole transistor deck for cycles judged reference periods, started start_error from lock.

    The deck powers up with the ring held and the logic in reset, releases the ring at ENABLE and lets it settle
    until PROBE. Its control lines then read the divided clock's phase and period and the reference path's delay,
    move the reference so that its next edge, the first judged one, lands start_error ahead of a coming divided
    edge at the TDC's pins, and release the logic."""
    folder = spice.prepare(folder, point)
    _params(folder, transistor_params(cycles))
    (folder / "start.spice").write_text(tuning.start_levels(point, tuned["tap"], tuned["word"]))
    (folder / "loop_control.spice").write_text(control_lines(point, start_error, cycles))
    (folder / "logic.spice").write_text(cosim.block(
        registers(tuned, mantissa, shift),
        {"rst_n": "rst_n", "ref_clk": "ref", "div_clk": "div_clk", "tdc_q": [f"q{k}" for k in range(40)]},
        {field: ("BUFx2_ASAP7_75t_L", nodes) for field, nodes in {
            "ldo_en": ["ldo_en"], "bypass": ["bypass"], "restart": ["restart"], "band": ["band0", "band1"],
            "fine_t": [f"fine_t{k}" for k in range(7)], "fine_b": [f"fine_b{k}" for k in range(4)],
            "s": ["s0", "s1", "s2"]}.items()} | {"sel": (tuning.SELECT_DRIVER, [f"sel{k}" for k in range(128)])},
        initial=reset_outputs(tuned)))
    shutil.copy(spice.ROOT / "tb" / "loop_transistor.sp", folder / "loop_transistor.sp")
    _loads(folder)
    # about 50 CPU-seconds a simulated ns, and twice that on a loaded machine: 150 minutes for ten cycles, 670 for
    # the 250 ns run
    log = spice.run(folder / "loop_transistor.sp", folder, minutes=10 * (cycles + 5))
    found = spice.values(log)
    missing = [name for name in ("ianalog", "lovat_period", "lovat_divided_edge", "lovat_delay", "lovat_judged", "lovat_finish",
                                 "lovat_restarted") if name not in found]
    if missing:
        raise spice.SimError(f"{folder}: the transistor run printed no {', '.join(missing)}")
    if found["lovat_divided_edge"] < ENABLE:
        raise edges.MeasureError(f"{folder}: the divided clock gave no edge between the ring's release and the probe, so the "
                                 "reference could not be placed")
    if abs(found["lovat_period"] - T_REF) > 0.01 * T_REF:
        raise edges.MeasureError(f"{folder}: the divided period at the probe was {found['lovat_period'] * 1e9:.4f} ns, "
                                 "so the ring had not settled")
    times, (ref, div, clock) = edges.read_table(folder / "edges.txt", 3)
    word_times, lines = edges.read_table(folder / "fine.txt", 11)
    return {"times": times, "ref": ref, "div": div, "clock": clock, "word_times": word_times,
            "words": fine_words(word_times, lines, point.vdd), "power_mw": -found["ianalog"] * point.vdd * 1e3,
            "period": found["lovat_period"], "delay": found["lovat_delay"], "judged": found["lovat_judged"],
            "restarted": bool(found["lovat_restarted"]),
            "cost": run_cost(log, found["lovat_finish"])}


def transistor_run(point, folder, tuned, mantissa, shift, step, start_error=START_ERROR, cycles=TRANSISTOR_CYCLES):
    """Reference cycles on transistors, from the lock codes and a set phase error, in one run."""
    run = transistor(point, folder, tuned, mantissa, shift, start_error, cycles)
    kp = proportional_in_force(mantissa, shift, cycles)
    least = max(1.5 / kp, 1.0) * step
    found = transistor_figures(run["times"], run["ref"], run["div"], run["clock"], run["word_times"], run["words"],
                               point.vdd, run["judged"], cycles, least)
    found.update(divided_period_ns=run["period"] * 1e9, path_delay_ps=run["delay"] * 1e12, least_ps=least * 1e12, restarted=run["restarted"],
                 power_mw=run["power_mw"], cost=run["cost"], hold=hold_error(found["errors"]), word_times=run["word_times"],
                 words=run["words"])
    return found


def model_match(folder, prepared, settled, locked, staged_zero=None):
    """The model against each run that was made. Returns the comparisons in the order settling, ten-cycle. The
    ten-cycle comparison takes staged_zero, the TDC's zero behind the divider's output stage, as its TDC zero."""
    table, binary, registers = prepared
    parts = []
    if settled:
        parts.append(match.match_settling(binary, table, folder / "settle", registers, settled, restart_cycles(), F_REF))
    if locked:
        if staged_zero is None:
            raise match.MatchError("the ten-cycle run's comparison needs the TDC's zero behind the divider's output stage")
        parts.append(match.match_transistor(binary, dict(table, tdc_zero=staged_zero), folder / "transistor", registers,
                                            locked, restart_cycles(), F_REF))
    return parts


def hold_error(errors):
    """Largest phase error, either sign, over the judged edges of a transistor run."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise edges.MeasureError("the transistor run's hold needs one or more finite phase errors")
    return float(np.max(np.abs(errors)))


def full_run(point, folder, tuned, mantissa, shift, step, used):
    """The whole loop on transistors from the lock codes and a 60 ps phase error, for 250 ns. A make target, not in CI."""
    cycles = int(round(FULL_RUN / T_REF))
    found = transistor_run(point, folder / "full", tuned, mantissa, shift, step, start_error=PHASE_STEP, cycles=cycles)
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = found["edges"][0]
    lock = edges.lock_time(found["edges"], found["errors"], LOCK_WINDOW, start=start)
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in found.items()}
    (folder / "full.json").write_text(json.dumps(record, indent=1))
    print(f"whole loop on transistors for {cycles} reference cycles from a {PHASE_STEP * 1e12:.0f} ps phase error: first error "
          f"{found['errors'][0] * 1e12:.1f} ps; run cost {found['cost']['cpu_s']:.0f} CPU-s "
          f"({found['cost']['cpu_s_per_ns']:.1f} a simulated ns)")
    print(f"full_lock_ns = {lock * 1e9:.3f}" if math.isfinite(lock) else "the phase error was still outside 20 ps at the end")
    print(f"full_lock_err_ps = {edges.worst_error(found['edges'], found['errors'], start + LOCK_BY) * 1e12:.3f}")
    print(f"full_count_errors = {found['count_errors']}")
    print(f"full_sign_errors = {found['sign_errors']}")
    print(f"cpu_s = {now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--only", choices=["settle", "transistor"], default=None, help="one of the two runs, while designing")
    parser.add_argument("--full", action="store_true", help="in place of the two runs, the whole loop on transistors for 250 ns")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or (os.environ["SIGNOFF_DIR"] if spice.under_signoff() else spice.ROOT / "build" / "loop" / point.name))
    folder.mkdir(parents=True, exist_ok=True)
    if spice.under_signoff() and point.name not in LOOP_CORNERS:
        print(f"error: sign-off runs the closed loop at {', '.join(LOOP_CORNERS)} only; at {point.name} it is open in signoff/pending",
              file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            stepping = pool.submit(parameters.tdc_run, point, folder / "tdc")
            tuned = tuning.tune(point, folder / "tune", TARGET, loaded=True)
            tdc = stepping.result()
        step = tdc["step_ps"] * 1e-12
        tuning_cpu = tuning.cpu_seconds() - used.ru_utime - used.ru_stime
        mantissa, shift, wanted = proportional_gain(step, tuned["gain"], TARGET)
        print(f"tuning (searched on the regulator and DCO, the word on the loop's loading): band {tuned['band']}, tap "
              f"{tuned['tap']}, fine word {tuned['word']} at {tuned['f'] / 1e9:.5f} GHz, {tuned['gain'] / 1e6:.3f} MHz per fine "
              f"LSB, {tuned['runs']} runs; TDC step {step * 1e12:.2f} ps; Kp {mantissa}x2^{shift}/16 for {wanted:.3f}")
        if "f_late" in tuned:
            checked = (f"; the preset deck at word {tuned['checked_word']} read {tuned['f_checked'] / 1e9:.5f} GHz"
                       if tuned["checked_word"] is not None else "")
            print(f"preset deck at the searched word {tuned['late_word']}: {tuned['f_late_early'] / 1e9:.5f} GHz, and "
                  f"{tuned['f_late'] / 1e9:.5f} GHz after the ladder's hold switch opened{checked}; so the preset word is {tuned['word']}")
        print(f"tuning_cpu_s = {tuning_cpu:.1f}")

        if args.full:
            return full_run(point, folder, tuned, mantissa, shift, step, used)

        # the model's parameter file from this bench's own runs, and its build
        model_started = tuning.cpu_seconds()
        lag, lags = fine_lag(point, folder / "lag", tuned)
        binary = run.shared_build()[0]
        table = match.parameter_table(point, tuned, tdc, lag, F_REF, N)
        prepared = (table, binary, registers(tuned, mantissa, shift))
        model_cpu = tuning.cpu_seconds() - model_started
        print(f"model parameters from this bench: fine lag {lag * 1e9:.4f} ns (up and down {', '.join(f'{one * 1e9:.4f}' for one in lags)}), "
              f"TDC zero {table['tdc_zero'] * 1e12:.2f} ps, paired {table['tdc_paired']:.0f}; lag runs and model build "
              f"{model_cpu:.1f} CPU-s")

        def settling():
            # The two clocks' paths differ by a few ps at the pins, so a run held in reset measures that first.
            held = settle(point, folder / "offset", tuned, mantissa, shift, release=False)
            offset = held["first_err_ps"] * 1e-12 - PHASE_STEP
            return held, offset, settle(point, folder / "settle", tuned, mantissa, shift, offset=offset)

        # The ten-cycle run's div_clk comes from the divider's output stage, not the TDC bench's kit buffer, and the
        # zero moves with the edge that drives the flops, so the model follows that run with the zero of the mismatch
        # bench's nominal netlist. That short job runs beside the two long ones.
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            settling_job = pool.submit(settling) if args.only != "transistor" else None
            transistor_job = pool.submit(transistor_run, point, folder / "transistor", tuned, mantissa, shift, step) \
                if args.only != "settle" else None
            staged_job = pool.submit(mismatch.nominal_zero, point, folder / "tdc_divider") if args.only != "settle" else None
            settled = settling_job.result() if settling_job else None
            locked = transistor_job.result() if transistor_job else None
            staged = staged_job.result() if staged_job else None
        if staged:
            print(f"TDC behind the divider's output stage (the mismatch bench's nominal netlist): zero {staged['zero'] * 1e12:.2f} ps "
                  f"against the TDC bench's {table['tdc_zero'] * 1e12:.2f} ps; hysteresis of the even and odd flops "
                  f"{staged['hysteresis'][0] * 1e12:.2f} and {staged['hysteresis'][1] * 1e12:.2f} ps, which the model leaves out")

        matched_from = tuning.cpu_seconds()
        parts = model_match(folder / "model", prepared, settled[2] if settled else None, locked,
                            staged["zero"] if staged else None)
        model_cpu += tuning.cpu_seconds() - matched_from
    except (spice.SimError, edges.MeasureError, run.ModelError, params.ParamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime

    summary = {"corner": point.name, "tuning": {k: v for k, v in tuned.items() if k != "points"}, "tuning_points": tuned["points"],
               "tdc_step_ps": step * 1e12, "kp": [mantissa, shift]}
    if settled:
        held, offset, found = settled
        summary["settling"] = {"edges_ns": list(found["edges"] * 1e9), "errors_ps": list(found["errors"] * 1e12),
                               "offset_ps": offset * 1e12, "cost": [held["cost"], found["cost"]]}
        print(f"offset run (logic held in reset): the clocks' paths add {offset * 1e12:.2f} ps at the TDC pins, "
              f"{held['cost']['cpu_s']:.0f} CPU-s")
        print(f"settling run (behavioural oscillator and divider, TDC on transistors, logic co-simulated): first error "
              f"{found['first_err_ps']:.1f} ps, {found['cost']['cpu_s']:.0f} CPU-s, {found['cost']['cpu_s_per_ns']:.1f} CPU-s and "
              f"{found['cost']['points_per_ns']:.0f} time points a simulated ns")
        if math.isinf(found["lock_ns"]):
            print("the phase error was still outside 20 ps at the end of the settling run; lock_ns is given as the run's length")
            found["lock_ns"] = (found["edges"][-1] - found["edges"][0]) * 1e9
        print(f"lock_ns = {found['lock_ns']:.3f}")
        print(f"lock_err_ps = {found['lock_err_ps']:.3f}")
        print(f"settle_cpu_s = {held['cost']['cpu_s'] + found['cost']['cpu_s']:.1f}")
    if locked:
        summary["transistor"] = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in locked.items()
                                 if key not in ("word_times", "words")}
        cost = locked["cost"]
        print(f"transistor run (every analog block on transistors, logic co-simulated, {TRANSISTOR_CYCLES} reference cycles): "
              f"divided period {locked['divided_period_ns']:.4f} ns before the reference was placed, reference path "
              f"{locked['path_delay_ps']:.1f} ps; errors {', '.join(f'{e * 1e12:.1f}' for e in locked['errors'])} ps; "
              f"counts {', '.join(str(c) for c in locked['counts'])}; corrections {', '.join(f'{c:+.0f}' for c in locked['corrections'])} "
              f"LSB against the start word {locked['start_word']}; {locked['judged']} cycles judged (|error| at least "
              f"{locked['least_ps']:.1f} ps); {cost['cpu_s']:.0f} CPU-s, {cost['cpu_s_per_ns']:.1f} CPU-s and "
              f"{cost['points_per_ns']:.0f} time points a simulated ns")
        if abs(locked["errors"][0]) > LOCK_WINDOW:
            print(f"the transistor run started {locked['errors'][0] * 1e12:.1f} ps from the reference, outside the lock window: "
                  "its count and sign figures hold, but it did not start in lock")
        print(f"count_errors = {locked['count_errors']}")
        print(f"sign_errors = {locked['sign_errors']}")
        print(f"transistor_hold_ps = {locked['hold'] * 1e12:.3f}")
        print(f"power_mw = {locked['power_mw']:.3f}")
        print(f"transistor_cpu_s = {cost['cpu_s']:.1f}")
    for line in match.report_lines(parts):
        print(line)
    print(f"model_cpu_s = {model_cpu:.1f}")
    summary["model_match"] = {"parameters": table, "fine_lags_s": lags, "parts": parts,
                              "staged_tdc": staged}
    (folder / "loop.json").write_text(json.dumps(summary, indent=1))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
