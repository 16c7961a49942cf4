"""The logic's self-checking bench, with its RTL in closed loop around the block models. python -m model.logic_bench"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sim.tuning import cpu_seconds

from . import params
from .run import LOCK_BY, LOCK_WINDOW, N, ROOT, ModelError, lock_figures, preset_codes, read_errors, shared_build, simulate

# Round values near tt, stated here for the bench alone: 4.0 GHz sits at band 0, tap 52 and band 1, tap 74; a tap is
# 0.74% (37 fine LSBs) at 4.0 GHz, and the fine range is 3.4 taps.
ROUND = {"corner": "round", "vdd": 0.7, "temp_c": 25, "f_ref": 250e6, "ladder_v0": 0.378, "ladder_v_step": 0.00155,
         "ladder_tau": 16e-6, "ladder_drift_v": 1e-4, "ladder_release_v": 0.0, "ldo_offset": -0.03, "ldo_tau": 2.5e-9,
         "dco_b0_a0": 4.4e9, "dco_b0_a1": 1.9e10, "dco_b0_a2": 0.0, "dco_b1_a0": 3.8e9, "dco_b1_a1": 1.6e10, "dco_b1_a2": 0.0,
         "dco_b2_a0": 3.2e9, "dco_b2_a1": 1.4e10, "dco_b2_a2": 0.0, "dco_b3_a0": 2.7e9, "dco_b3_a1": 1.2e10, "dco_b3_a2": 0.0,
         "dco_fine_rel": -2e-4, "dco_fine_tau": 0.84e-9, "div_fmax": 11e9, "div_restart_early": -151e-12,
         "div_restart_late": 68e-12, "tdc_step": 5e-12, "tdc_zero": 0.0, "tdc_range": 20, "tdc_paired": 0}

# The ramp's DCO: 4% faster at -40 C and 5% slower at 125 C than at 25 C, with a tap worth 1.7 times more fine LSBs
# cold than hot, as the review's ratio finding has it
RAMP = {-40: (1.04, 1.3), 25: (1.0, 1.0), 125: (0.95, 0.77)}

# Register values for a cold start at N = 16 (Kp from model.loop.proportional_gain for these blocks)
REGISTERS = {"ndiv": N, "band": 1, "tap": 100, "fine": 64, "kp_mant": 3, "kp_shift": 2, "norm": 64, "window_low": 32,
             "window_high": 95, "ratio_up": 37, "ratio_down": 37, "bypass_cycles": 64, "fd_log2m": 8, "fd_log2m_long": 11,
             "fd_deadzone": 2, "lock_window": 3, "lock_count": 32, "fd_outer": 8, "fd_sleep": 64, "slip_limit": 2,
             "saturation_limit": 4, "norm_enable": 1}

# Pass conditions
COLD_LOCK_US = 250       # bypass, band and tap SARs, linear steps and up to three fine SARs of 2^11 cycles
LOCK_ERROR_PS = 20
SETTLE_CYCLES = 250      # from a restart landing until the phase stays within 20 ps for 32 cycles
SLIP_SETTLE_CYCLES = 2 ** REGISTERS["fd_log2m"] + SETTLE_CYCLES   # the FD measures the drift first
# Relock after an outage or a slip includes the FD's measurement and a calibration, whose two time-outs
# (1,024 and 8,192 cycles) bound it to 37 us.
REENTRY_US = 40
DROP_CYCLES = 16
# A wake-up from standby measures the drift over one FD window and relocks at the PI alone, with no calibration.
WAKE_US = (2 ** REGISTERS["fd_log2m"] + SETTLE_CYCLES) / ROUND["f_ref"] * 1e6 + 0.5
STANDBY_STEP_C = (25, 35)
RAMP_ERROR_PS = 60
RAMP_HANDOVERS = 3
FREQUENCY_TOLERANCE = 1e-3
LANDING_TOLERANCE_PS = 2
STOP_US = 1500

# Track start on the blocks bench's parameter files, kept as test inputs
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
HANDOVERS = 3
HANDOVER_ERROR_PS = 60
# the drift runs at the round ramp's rate, 9% of f in 200 us
DRIFT_RATE = 0.09 / 200
CALIBRATION_US = 60

# The ramp bench's block files at ff and 0.665 V, where the ring's drift turns and the first steps down come late in
# the ramp; a track start at band 2, tap 61 put the first of them 64.5 ps out with the ratio calibrated at -40 C
TURNING_FILES = tuple(f"ramp_ff_0.665v_{temp}c.params" for temp in (-40, 25, 75, 125))
TURNING_START = (2, 61)

# Calibration from a re-entry at the PI alone on the ff file, at the codes for 4.0 GHz in band 0 (tap 7, about 43
# fine LSBs a tap), with the integrator drifted near each end of the inner window first
REENTRY_CORNER = "ff"
REENTRY_BAND, REENTRY_TAP = 0, 7
REENTRY_WORDS = {"top": 88, "bottom": 38}
# The drift to those words and the 2,000 cycles after it end within the handover's 4,096-cycle refresh time, so that
# no refresh step moves the tap before the re-entry
REENTRY_LEG_US = 6
RATIO_TOLERANCE = 0.05

# FD writes that change log2m while a window runs
FD_WRITES = (9, 7)
FD_WATCH_CYCLES = 4000

RESET_FIGURE = re.compile(r"^reset_x_bits = (\d+)$", re.M)
RATIO_RESET = re.compile(r"localparam\s+logic\s*\[6:0\]\s*RATIO_RESET\s*=\s*7'd(\d+)\s*;")


def reset_ratio():
    """The register block's reset ratio, read from its RTL."""
    found = RATIO_RESET.search((ROOT / "rtl" / "lovat_regs.sv").read_text())
    if not found:
        raise ModelError("rtl/lovat_regs.sv has no RATIO_RESET")
    return int(found.group(1))


@dataclass
class Case:
    name: str
    case: str
    checks: list
    options: dict = field(default_factory=dict)
    changes: dict = field(default_factory=dict)
    ramp: dict = field(default_factory=dict)
    corner: str = ""
    timed: bool = False
    reentry_word: int = 0
    files: tuple = ()


def at_most(limit):
    return lambda value: value <= limit, f"at most {limit:g}"


def at_least(limit):
    return lambda value: value >= limit, f"at least {limit:g}"


def equal(wanted):
    return lambda value: value == wanted, f"{wanted:g}"


def near(wanted, tolerance):
    return lambda value: abs(value - wanted) <= tolerance, f"{wanted:g} within {tolerance:g}"


def cold_checks():
    return [("locked", equal(1)), ("lock_us", at_most(COLD_LOCK_US)), ("error_ps", at_most(LOCK_ERROR_PS)),
            ("lock_falls", equal(0)), ("dco_mhz", near(4000, 4000 * FREQUENCY_TOLERANCE)), ("cal_failed_seen", equal(0))]


def cases():
    spread = (ROUND["div_restart_early"], ROUND["div_restart_late"])
    found = [Case(f"cold_start_phase_{k:02d}", "cold_start", cold_checks(), {"phase": k}) for k in range(16)]
    for k in range(8):
        landing = spread[0] + (spread[1] - spread[0]) * k / 7
        found.append(Case(f"restart_landing_{landing * 1e12:+.0f}ps", "restart_landing",
                          cold_checks() + [("landing_ps", near(landing * 1e12, LANDING_TOLERANCE_PS)),
                                           ("settle_cycles", at_most(SETTLE_CYCLES))],
                          {"landing_fs": round(landing * 1e15)}))
    reentry = [("lock_fell", equal(1)), ("relock_us", at_most(REENTRY_US)), ("error_ps", at_most(LOCK_ERROR_PS))]
    found += [
        Case("reference_missing_at_power_up", "reference_missing",
             [("ref_lost_seen", equal(1)), ("relock_us", at_most(COLD_LOCK_US)), ("error_ps", at_most(LOCK_ERROR_PS))]),
        Case("reference_outage_in_lock", "reference_outage", [("ref_lost_seen", equal(1))] + reentry),
        # Every tap gives the same vref, at which band 1 runs 0.44% above 4.0 GHz: the search still locks at a
        # fine word of 86, but a tap step moves the fine word by nothing, so the ratio has no usable value.
        Case("ratio_calibration_fails", "cold_start",
             [("cal_failed_seen", equal(1)), ("locked", equal(1)), ("lock_us", at_most(COLD_LOCK_US)),
              ("error_ps", at_most(LOCK_ERROR_PS))], changes={"ladder_v_step": 0.0, "ladder_v0": 0.4937}),
        Case("ndiv_16_to_15_in_lock", "ndiv_change",
             [("lock_drop_cycles", at_most(DROP_CYCLES)), ("locked", equal(1)), ("lock_us", at_most(COLD_LOCK_US)),
              ("error_ps", at_most(LOCK_ERROR_PS)), ("dco_mhz", near(3750, 3750 * FREQUENCY_TOLERANCE)),
              ("cal_failed_seen", equal(0))]),
        Case("forced_slip_relock", "forced_slip",
             [("lock_drop_cycles", at_most(DROP_CYCLES)), ("settle_cycles", at_most(SLIP_SETTLE_CYCLES)),
              ("relock_us", at_most(REENTRY_US)), ("band_moved", equal(0)),
              ("tap_moved", equal(0)), ("error_ps", at_most(LOCK_ERROR_PS))]),
        Case("register_writes_out_of_range", "register_writes",
             [("refused", equal(5)), ("write_refused_flag", equal(1)), ("changed", equal(0)), ("lock_falls", equal(0))]),
        # the first tap trial in band 0 runs at 4.35 GHz, which this divider reads as half
        Case("search_with_divider_limit", "cold_start", cold_checks(), changes={"div_fmax": 4.2e9}),
        Case("temperature_ramp_handovers", "temperature_ramp",
             [("slips", equal(0)), ("phase_err_ps", at_most(RAMP_ERROR_PS)), ("handovers", at_least(RAMP_HANDOVERS)),
              ("lock_falls", equal(0))], ramp=RAMP),
        # the ramp's files, with the temperature stepped while the loop stands by
        Case("standby_temperature_step", "standby_step",
             [("standby_entered", equal(1)), ("codes_kept_at_entry", equal(1)), ("codes_changed", equal(0)), ("pi_cycles_in_standby", equal(0)),
              ("fd_windows_in_standby", equal(0)), ("status_standby", equal(1)), ("status_lock", equal(0)),
              ("status_lock_lost", equal(0)), ("status_codes_held", equal(1)), ("ldo_on_in_standby", equal(1)),
              ("relocked", equal(1)), ("relock_us", at_most(WAKE_US)), ("wake_restarts", equal(1)),
              ("wake_full_searches", equal(0)), ("wake_linear_searches", equal(0)), ("wake_calibrations", equal(0)),
              ("ratios_kept", equal(1)), ("norm_kept", equal(1)), ("slips_after_relock", equal(0)),
              ("error_ps", at_most(LOCK_ERROR_PS)), ("dco_mhz", near(4000, 4000 * FREQUENCY_TOLERANCE)),
              ("cal_failed_seen", equal(0))],
             {"start_c": STANDBY_STEP_C[0], "end_c": STANDBY_STEP_C[1], "standby_us": 20}, ramp=RAMP),
    ]

    found.append(Case("temperature_ramp_turning_drift", "temperature_ramp",
                      [("slips", equal(0)), ("phase_err_ps", at_most(RAMP_ERROR_PS)),
                       ("handovers", at_least(RAMP_HANDOVERS)), ("lock_falls", equal(0))],
                      turning_options(), files=TURNING_FILES))

    band, tap, fine = params.codes(ROUND, N * ROUND["f_ref"])
    track = {"track_start": 1, "band": band, "tap": tap, "fine": fine}
    for k in range(16):
        found.append(Case(f"track_start_phase_{k:02d}", "track_start",
                          [("lock_ns", at_most(LOCK_BY * 1e9)), ("error_ps", at_most(LOCK_ERROR_PS)), ("locked", equal(1)),
                           ("lock_falls", equal(0)), ("slips", equal(0)), ("cal_failed_seen", equal(0))],
                          dict(track, phase=k, flag_limit_us=CALIBRATION_US), timed=True))
    for corner in CORNERS:
        found.append(Case(f"track_start_handovers_{corner}", "track_drift",
                          [("locked", equal(1)), ("calibrated", equal(1)), ("handovers_down", at_least(HANDOVERS)),
                           ("handovers_up", at_least(HANDOVERS)), ("phase_err_ps", at_most(HANDOVER_ERROR_PS)),
                           ("lock_falls", equal(0)), ("slips", equal(0)), ("unpaired_in_lock", equal(0)),
                           ("cal_failed_seen", equal(0))], corner=corner))
    for during in ("lock", "measure"):
        for log2m in FD_WRITES:
            if during == "lock":
                checks = [("locked", equal(1)), ("write_in_window", equal(1)), ("lock_falls", equal(0)),
                          ("losses", equal(0)), ("status_lock_lost", equal(0)), ("lock_at_end", equal(1)),
                          ("fd_windows_after", at_least(2))]
            else:
                checks = [("locked", equal(1)), ("write_in_window", equal(1)), ("relocked", equal(1)),
                          ("reentry_full_searches", equal(0)), ("reentry_linear_searches", equal(0)),
                          ("reentry_restarts", equal(1))]
            found.append(Case(f"fd_log2m_8_to_{log2m}_in_{during}", "fd_window_write", checks,
                              dict(track, fd_to=log2m, during_measure=int(during == "measure"),
                                   watch_cycles=FD_WATCH_CYCLES)))
    table = params.read(corner_file(REENTRY_CORNER))
    wanted = reentry_ratios(table)
    for end, word in REENTRY_WORDS.items():
        found.append(Case(f"calibration_from_reentry_near_{end}", "calibration_reentry",
                          [("locked", equal(1)), ("drift_tap_steps", equal(0)), ("reentry_calibrated", equal(1)),
                           ("reentry_full_searches", equal(0)), ("reentry_linear_searches", equal(0)),
                           ("reentry_restarts", equal(1)), ("tap_kept", equal(1)),
                           ("word_at_calibration", near(word, 4)), ("reentry_cal_failed", equal(0)),
                           ("ratio_up_stored", near(wanted[0], RATIO_TOLERANCE * wanted[0])),
                           ("ratio_down_stored", near(wanted[1], RATIO_TOLERANCE * wanted[1]))],
                          corner=REENTRY_CORNER, reentry_word=word))
    found.append(Case("ndiv_16_to_15_in_track_start", "ndiv_change",
                      [("calibrated", equal(1)), ("lock_drop_cycles", at_most(DROP_CYCLES)), ("locked", equal(1)),
                       ("lock_us", at_most(COLD_LOCK_US)), ("error_ps", at_most(LOCK_ERROR_PS)),
                       ("dco_mhz", near(3750, 3750 * FREQUENCY_TOLERANCE)), ("calibrations_after", at_least(1)),
                       ("cal_failed_seen", equal(0))], track))
    return found


def corner_file(corner):
    return CASES / f"blocks_{corner}.params"


def turning_options():
    """Track start at TURNING_START with its fine word for 16 x f_ref on the coldest file, and Kp as the ramp bench
    chooses it."""
    cold = params.read(CASES / TURNING_FILES[0])
    band, tap = TURNING_START
    fine = round(64 + (N * cold["f_ref"] / params.frequency(cold, band, tap, 64) - 1) / cold["dco_fine_rel"])
    _, _, (mantissa, shift) = preset_codes(cold, (band, tap, fine))
    return {"track_start": 1, "band": band, "tap": tap, "fine": fine, "kp_mant": mantissa, "kp_shift": shift,
            "start_c": -40, "end_c": 125, "ramp_us": 200}


def drift_options(table):
    """Codes, Kp and the drift of a corner's track-start case. The oscillator speeds up by enough to cross the inner
    window and three taps more, then comes back, at DRIFT_RATE."""
    (band, tap, fine), _, (mantissa, shift) = preset_codes(table)
    at_tap = params.frequency(table, band, tap, 64)
    ratio = (params.frequency(table, band, tap + 1, 64) / at_tap - 1) / abs(table["dco_fine_rel"])
    width = REGISTERS["window_high"] - REGISTERS["window_low"]
    share = abs(table["dco_fine_rel"]) * (width + HANDOVERS * ratio)
    return {"band": band, "tap": tap, "fine": fine, "kp_mant": mantissa, "kp_shift": shift, "share": share,
            "leg_us": share / DRIFT_RATE, "ratio": ratio}


def reentry_codes(table):
    """Band, tap and the fractional fine word for 16 x f_ref at the re-entry case's tap."""
    at_mid = params.frequency(table, REENTRY_BAND, REENTRY_TAP, 64)
    return REENTRY_BAND, REENTRY_TAP, 64 + (N * table["f_ref"] / at_mid - 1) / table["dco_fine_rel"]


def reentry_ratios(table):
    """The file's own up and down ratios at the re-entry case's tap, in fine LSBs."""
    band, tap, _ = reentry_codes(table)
    at_tap = params.frequency(table, band, tap, 64)
    fine = abs(table["dco_fine_rel"])
    return ((params.frequency(table, band, tap + 1, 64) / at_tap - 1) / fine,
            (1 - params.frequency(table, band, tap - 1, 64) / at_tap) / fine)


def reentry_options(table, word):
    """Codes, Kp and the drift that takes the integrator from the preset fine word to word at the same tap."""
    band, tap, fine = reentry_codes(table)
    (band, tap, preset), _, (mantissa, shift) = preset_codes(table, (band, tap, round(fine)))
    share = (1 + table["dco_fine_rel"] * (fine - 64)) / (1 + table["dco_fine_rel"] * (word - 64)) - 1
    return {"band": band, "tap": tap, "fine": preset, "kp_mant": mantissa, "kp_shift": shift, "share": share,
            "leg_us": REENTRY_LEG_US}


def corner_options(case, table):
    return reentry_options(table, case.reentry_word) if case.reentry_word else drift_options(table)


def files_for(case, folder):
    """Parameter files of one case in its folder: the round values with its changes, three for the ramp, or a
    corner's file and its drifted copy one degree above it."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    if case.files:
        return [CASES / name for name in case.files]
    if case.corner:
        table = params.read(corner_file(case.corner))
        share = corner_options(case, table)["share"]
        drifted = dict(table, temp_c=table["temp_c"] + 1)
        for band in range(params.BANDS):
            for order in range(3):
                drifted[f"dco_b{band}_a{order}"] *= 1 + share
        for k, one in enumerate((table, drifted)):
            written.append(folder / f"{case.corner}{k}.txt")
            params.write(written[-1], one)
        return written
    for temp, (speed, slope) in (case.ramp.items() if case.ramp else [(ROUND["temp_c"], (1.0, 1.0))]):
        table = dict(ROUND, temp_c=temp, **case.changes)
        for band in range(params.BANDS):
            table[f"dco_b{band}_a0"] *= speed
            table[f"dco_b{band}_a1"] *= slope
        written.append(folder / f"round{len(written)}.txt")
        params.write(written[-1], table)
    return written


def judge(case, figures):
    """Misses of one case, each as text; an empty list is a pass."""
    misses = []
    if figures.get("assertions", 0):
        misses.append(f"{int(figures['assertions'])} model assertions failed")
    for name, (rule, wanted) in case.checks:
        if name not in figures:
            misses.append(f"{name} not reported")
        elif not rule(figures[name]):
            misses.append(f"{name} = {figures[name]:g}, wanted {wanted}")
    return misses


def run_case(binary, case, folder):
    options = dict(REGISTERS, **case.options, stop_us=STOP_US, limit_us=COLD_LOCK_US + 150,
                   settle_window_fs=round(LOCK_ERROR_PS * 1e3))
    try:
        if case.corner:
            table = params.read(corner_file(case.corner))
            drift = corner_options(case, table)
            options.update({key: drift[key] for key in ("band", "tap", "fine", "kp_mant", "kp_shift")})
            ratio = reset_ratio()
            options.update(track_start=1, ratio_up=ratio, ratio_down=ratio, start_c=round(table["temp_c"]),
                           end_c=round(table["temp_c"]) + 1, leg_us=round(drift["leg_us"]))
        figures = simulate(binary, files_for(case, folder), case.case, folder, options, allow_assertions=True)
        if case.timed:
            times, errors = read_errors(folder / "errors.txt")
            lock, worst = lock_figures(times, errors, figures["restart_ns"] * 1e-9, LOCK_WINDOW, LOCK_BY)
            figures.update(lock_ns=lock * 1e9, error_ps=worst * 1e12)
    except (ModelError, params.ParamError, OSError) as error:
        return [str(error)]
    return judge(case, figures)


def reset_test(folder):
    """reset_x_bits from the logic's Icarus reset test, or the reason it gave none."""
    script = ROOT / "tests" / "logic" / "reset.sh"
    if not script.exists():
        return None, f"{script.relative_to(ROOT)} is not in this tree"
    done = subprocess.run(["bash", str(script), str(folder)], cwd=ROOT, capture_output=True, text=True)
    found = RESET_FIGURE.search(done.stdout)
    if done.returncode != 0 or not found:
        return None, f"the reset test failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}"
    return int(found.group(1)), None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None)
    parser.add_argument("--only", default=None, help="run the cases whose name holds this text")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    chosen = [case for case in cases() if not args.only or args.only in case.name]
    try:
        binary = shared_build()[0]
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"logic RTL in closed loop around the block models with the bench's round values (not a corner's); "
          f"{len(chosen)} cases")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda case: run_case(binary, case, folder / case.name), chosen))
    for case, misses in zip(chosen, results):
        print(f"{case.name}: " + ("passed" if not misses else "miss: " + "; ".join(misses)))
    print(f"failures = {sum(1 for misses in results if misses)}")
    print(f"cases = {len(chosen)}")
    x_bits, reason = reset_test(folder / "reset")
    if x_bits is None:
        print(f"reset test: no figure, because {reason}")
    else:
        print(f"reset_x_bits = {x_bits}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
