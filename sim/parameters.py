"""The model's parameter file and the block readings that fill it, from transistor runs at one corner."""

import math

import numpy as np

from . import edges, spice, tuning

KEYS = ("corner", "vdd", "temp_c", "f_ref", "ladder_v0", "ladder_v_step", "ladder_tau", "ladder_drift_v",
        "ladder_release_v", "ldo_offset", "ldo_tau") + tuple(f"dco_b{band}_a{order}" for band in range(4) for order in range(3)) + (
        "dco_fine_rel", "dco_fine_tau", "div_fmax", "div_restart_early", "div_restart_late", "tdc_step", "tdc_zero",
        "tdc_range", "tdc_paired")
VREG_CENTRE = 0.45
# A code step of 1.5 line steps or more means that the codes move in pairs.
PAIRED_RATIO = 1.5
TDC_RANGE = 20

# shortened runs of the block benches
# The ladder runs one tap up at the bottom and one down at the top, the ends of vref's range, without the noise
# runs and the settled state five filter time constants on, which the model does not take.
LADDER_CUT = [("foreach tap 0 63 127", "foreach tap 63"), (("  noise v(vref) vsup", "  alter vdc$tap dc=0\nend"), ""),
              ("foreach index 1 2 3 4", "foreach index 3 4"), (("* five filter time constants", "end\necho lovat_run_complete"), "")]
LADDER_CASES = ("up_bottom", "down_top")
LDO_CUT = [("foreach tap 0 64 127", "foreach tap 64"), (("  reset\n  alter vref_dc ac=1", "* running ring: level"), ""),
           (("* rejection with the ring running at the top tap", "echo lovat_run_complete"), "")]
# The flops allow a largest step of 2 ps. The run at +160 ps only checks the range, which the model takes as built.
TDC_CUT = [(".tran 1p 660p 0 1p uic", ".tran 1p 660p 0 2p uic"),
           ("foreach planned -160p -40p -12p 8p 30p 160p", "foreach planned -160p -40p -12p 8p 30p")]

# ramp runs
# The ramp's ladder run stops after the first operating point, with tap 63 selected, and prints the string's end taps
# from it, then takes the filter pole at the same tap. Each further operating point of this deck costs some 8 CPU-s.
LADDER_LEVELS_CUT = [(("alter vdc63 dc=0\nforeach tap 0 64 127", "echo lovat_run_complete"),
                      """let tap_first = v(xladder.t0)
let tap_last = v(xladder.t127)
echo tap0_v = $&tap_first
echo tap127_v = $&tap_last
alter vsup ac=1
ac dec 20 10 1e8
let relative = vdb(vref) - vdb(vref)[0]
meas ac pole when relative=-3.0103 fall=1
echo pole_hz_tap63 = $&pole
""")]
# one tap up from 63, the direction of a warming ramp's handovers, after the first operating point alone
LADDER_RELEASE_CUT = [(("alter vdc63 dc=0\nforeach tap 0 64 127", "* tap changes"), ""), ("foreach index 1 2 3 4", "foreach index 1"),
                      (("* five filter time constants", "end\necho lovat_run_complete"), "")]
LADDER_RELEASE_CASES = ("up_mid",)
# The LDO's running-ring transient alone, whose step gives the offset and the time constant. At ss and -40 C gmin and
# source stepping find no operating point for this deck, so it starts from a supply ramp, as tb/loop_tune.sp does,
# and says so for the runner.
LDO_STEP_CUT = [("foreach tap 0 64 127", "foreach tap 64"), (("  reset\n\n* small-signal figures", "* running ring: level"), ""),
                ("  let held_ratio = $iheld/iring_ma\n", ""), ("  echo held_over_running_tap$tap = $&held_ratio\n", ""),
                (("* rejection with the ring running at the top tap", "echo lovat_run_complete"), ""),
                ("  tran 5p 16n 0 5p", "* transient power-up: where gmin and source stepping fail, the supplies ramp over 2 ns "
                 "with the ring held by en (doc/notes/op-fallback.md)\n  optran 1 1 1 20p 20n 2n\n  tran 5p 16n 0 5p")]
# The TDC's line step from the run with div_clk earliest, and its zero from two phases inside the range
TDC_RAMP_CUT = [(".tran 1p 660p 0 1p uic", ".tran 1p 660p 0 2p uic"),
                ("foreach planned -160p -40p -12p 8p 30p 160p", "foreach planned -160p -12p 8p")]
# The loop bench's TDC run, which the jitter estimate takes too. The line's step comes from the bench's first run,
# with div_clk earliest. Two more offsets keep its fit of the codes fed, and a 2 ps largest step, as in the blocks
# bench, costs a third of the whole bench.
TDC_STEP_CUT = [(".tran 1p 660p 0 1p uic", ".tran 1p 660p 0 2p uic"),
                ("foreach planned -160p -40p -12p 8p 30p 160p", "foreach planned -160p -12p 8p")]


def divider_speed_cut(start):
    """One trial of N = 12 and 16 at start, counting the last two of three divided periods. The model only needs the
    limit to lie above every frequency that the codes reach, so a pass at 1.2 times the top code is enough."""
    return [("let frequency = 4e9", f"let frequency = {start:.4e}"), ("if rising >= 16", "if rising >= 1"),
            ("let tstop = 5.5*n*period + 2*period", "let tstop = 3.5*n*period + 2*period"),
            ("    if rises < 5\n", "    if rises < 3\n"), ("      while k < 3\n", "      while k < 2\n"),
            ("        let first = rises - 3 + k", "        let first = rises - 2 + k")]


# N = 16 at four phases, read up to the first counted edge after the restart; the bench itself also checks the
# count of the period after it
DIVIDER_RESTART_CUT = [(("* count and duty at 4 GHz", "* restarts:"), ""), ("foreach code 0 4", "foreach code 4"),
                       ("foreach eighth 0 1 2 3 4 5 6 7", "foreach eighth 0 2 4 6"),
                       ("tran 1p 9.6n 0 2p", "tran 1p 5.5n 0 2p"), ("    if rises < 2\n", "    if rises < 0.5\n"),
                       ("""      meas tran land_b when v(div_clk)=$&half rise=2 td=$&first
      let landing = 1e12*(land_a - tref - 4n)
      let after = (land_b - land_a)/period
      if abs(after - n) > 0.05
        let good = 0
      end
""", "      let landing = 1e12*(land_a - tref - 4n)\n")]


def short_run(point, folder, deck, changes, minutes=20):
    """A block bench deck of tb/, cut down by changes, at the corner. Returns its figures."""
    folder = spice.prepare(folder, point)
    text = spice.edited((spice.ROOT / "tb" / deck).read_text(), changes)
    (folder / deck).write_text(text)
    return spice.values(spice.run(folder / deck, folder, minutes=minutes))


def tdc_run(point, folder):
    """The TDC bench's figures: the step for Kp, and the step, code step and zero for the model."""
    with tuning.SLOTS:
        found = short_run(point, folder, "tdc.sp", TDC_STEP_CUT)
    if "step_ps" not in found or not 0 < found["step_ps"] < 50:
        raise spice.SimError("the TDC bench gave no usable step_ps")
    return found


def tdc_step(point, folder):
    return tdc_run(point, folder)["step_ps"] * 1e-12


def need(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise spice.SimError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def ladder(found, vdd):
    """ladder_v0, ladder_v_step, ladder_tau and ladder_drift_v from the ladder bench's operating points and ac run."""
    frac0, frac127, off0, off64, off127, pole = need(
        found, ["frac_tap0", "frac_tap127", "vref_offset_lsb_tap0", "vref_offset_lsb_tap64", "vref_offset_lsb_tap127",
                "pole_hz_tap63"], "the ladder bench")
    # the bench gives vref in tap steps of the nominal fractions
    lsb = (0.8205 - 0.5394) / 127 * vdd
    tap0 = frac0 * vdd - off0 * lsb
    tap127 = frac127 * vdd - off127 * lsb
    if not tap0 < tap127 or pole <= 0:
        raise spice.SimError("the ladder bench gave taps that do not rise or a filter pole that is not positive")
    return {"ladder_v0": tap0, "ladder_v_step": (tap127 - tap0) / 127, "ladder_tau": 1 / (2 * math.pi * pole),
            "ladder_drift_v": off64 * lsb}


def ladder_release(found, vdd, cases=LADDER_CASES):
    """The worst vref error of the tap changes in tap steps, 4 ns after the bypass opens and 4 ns after the hold
    switch opens, and the signed residual in volts that the worst case leaves once both are open."""
    opened = need(found, [f"error_opened_lsb_{case}" for case in cases], "the ladder bench")
    held = need(found, [f"error_held_lsb_{case}" for case in cases], "the ladder bench")
    worst = max(abs(value) for value in opened + held)
    residual = max(held, key=abs)
    lsb = (0.8205 - 0.5394) / 127 * vdd
    return {"worst_lsb": worst, "opened_lsb": dict(zip(cases, opened)), "held_lsb": dict(zip(cases, held)),
            "ladder_release_v": residual * lsb}


def ladder_levels(found, vdd):
    """ladder_v0, ladder_v_step, ladder_tau and ladder_drift_v from one operating point at tap 63 and its ac run."""
    tap0, tap127, offset, pole = need(found, ["tap0_v", "tap127_v", "vref_offset_lsb_tap63", "pole_hz_tap63"], "the ladder bench")
    if not 0 < tap0 < tap127 < vdd or pole <= 0:
        raise spice.SimError("the ladder bench gave taps that do not rise inside the supply or a filter pole that is not positive")
    lsb = (0.8205 - 0.5394) / 127 * vdd
    return {"ladder_v0": tap0, "ladder_v_step": (tap127 - tap0) / 127, "ladder_tau": 1 / (2 * math.pi * pole),
            "ladder_drift_v": offset * lsb}


def ldo(found):
    offset, tau = need(found, ["offset_mv_tap64", "tau_ns_tap64"], "the LDO bench")
    if tau <= 0:
        raise spice.SimError(f"the LDO bench gave a settling time constant of {tau} ns")
    return {"ldo_offset": offset * 1e-3, "ldo_tau": tau * 1e-9}


def tdc(found):
    step, code_step, zero, fitted = need(found, ["step_ps", "code_step_ps", "zero_ps", "fitted"], "the TDC bench")
    if not 0 < step < 50 or fitted < 2:
        raise spice.SimError(f"the TDC bench gave a step of {step} ps from {fitted:.0f} samples inside its range")
    return {"tdc_step": step * 1e-12, "tdc_zero": zero * 1e-12, "tdc_range": TDC_RANGE,
            "tdc_paired": int(code_step / step >= PAIRED_RATIO)}


def divider(speed, restart, dco_period):
    """div_fmax and the restart window at N = 16. The restart runs are every other one of the divider bench's eight
    phases, so the latest landing, at the eighth phase, is the last one run plus an eighth of a DCO period."""
    fmax, = need(speed, ["fmax_ghz"], "the divider speed bench")
    early, late, errors = need(restart, ["restart_landing_min_ps_16", "restart_landing_max_ps_16", "restart_errors"],
                               "the divider bench")
    if fmax <= 0:
        raise spice.SimError("the divider speed bench found no frequency at which the divider counts right")
    if errors:
        raise spice.SimError(f"{errors:.0f} of the divider's restarts did not count N after the restart")
    return {"div_fmax": fmax * 1e9, "div_restart_early": early * 1e-12, "div_restart_late": late * 1e-12 + dco_period / 8}


def band_curve(points):
    """a0, a1 and a2 of f = a0 + a1 (vreg - 0.45) + a2 (vreg - 0.45)^2 through a band's points at fine word 64."""
    vreg = np.array([one["vreg"] for one in points]) - VREG_CENTRE
    freq = np.array([one["f"] for one in points])
    if len(points) < 3 or len(set(np.round(vreg, 6))) < 3:
        raise spice.SimError("a band's curve needs three points at different vreg")
    if np.any(np.diff(freq[np.argsort(vreg)]) <= 0):
        raise spice.SimError("a higher vreg did not raise the frequency")
    a2, a1, a0 = np.polyfit(vreg, freq, 2)
    return a0, a1, a2


def phase_after_step(times, switch, f0, shift, tau, phase0):
    """Cycles of a clock at f0 whose frequency moves by shift at switch through a first-order lag tau."""
    after = np.clip(times - switch, 0.0, None)
    return phase0 + f0 * (times - switch) + shift * (after - tau * (1 - np.exp(-after / tau)))


def fine_lag(rising, switch, settle=4e-9):
    """Mean delay of the frequency after a fine-word step at switch, from the rising edges of clk_dco.

    Edge k is cycle k. A straight line through the edges before the step and one through the edges from settle after
    it give the frequencies either side, and the late line trails the early one's extension by the step times the
    mean delay. For a first-order lag the mean delay is its time constant. The gates turn a switch on or off at a
    point of their RC that differs with the direction, so a delay and a lag mix, and the mean delay is what sets the
    loop's phase near its bandwidth."""
    rising = np.asarray(rising, dtype=float)
    early, late = rising < switch, rising >= switch + settle
    if np.sum(early) < 4 or np.sum(late) < 8:
        raise edges.MeasureError(f"a lag needs four edges before the step and eight from {settle * 1e9:g} ns after it, "
                                 f"not {np.sum(early)} and {np.sum(late)}")
    cycles = np.arange(len(rising), dtype=float)
    f0, a0 = np.polyfit(rising[early] - switch, cycles[early], 1)
    f1, a1 = np.polyfit(rising[late] - switch, cycles[late], 1)
    shift = f1 - f0
    if abs(shift) < 1e-4 * f0:
        raise edges.MeasureError(f"the fine-word step moved the frequency by {shift / 1e6:.3f} MHz, too little to time")
    delay = (a0 - a1) / shift
    if not 0 < delay < settle:
        raise edges.MeasureError(f"the frequency step's mean delay came out at {delay * 1e9:.3f} ns, outside 0 to "
                                 f"{settle * 1e9:g} ns")
    return delay, f0, shift


def fine_pair(up, down, words=127):
    """dco_fine_rel and dco_fine_tau from fine_lag's readings of a step from word 0 to words and one back.

    Each reading is (delay, frequency before, shift). The gain is the mean of the two shifts over the word
    step and is taken against the mean of the two ends, and the lag is the mean delay of the two directions."""
    (up_tau, fast, up_shift), (down_tau, slow, down_shift) = up, down
    if not up_shift < 0 < down_shift:
        raise spice.SimError(f"a higher fine word did not slow the ring: {up_shift / 1e6:+.2f} MHz up and "
                             f"{down_shift / 1e6:+.2f} MHz back")
    gain = (up_shift - down_shift) / 2 / words
    return {"dco_fine_rel": gain / ((fast + slow) / 2), "dco_fine_tau": (up_tau + down_tau) / 2}


def scaled_bands(curves, probes, band):
    """Every band's fit from the one band measured as a curve: another band takes that curve's shape, scaled to
    its own probe at the same tap. curves holds band: (a0, a1, a2) and probes band: (vreg, f) at fine word 64."""
    a0, a1, a2 = curves[band]
    at = lambda coefficients, vreg: sum(a * (vreg - VREG_CENTRE) ** k for k, a in enumerate(coefficients))
    values = {}
    for other in sorted(probes):
        if other in curves:
            coefficients = curves[other]
        else:
            vreg, f = probes[other]
            if not f > 0:
                raise spice.SimError(f"band {other} gave a frequency of {f} at its probe")
            coefficients = tuple(a * f / at((a0, a1, a2), vreg) for a in (a0, a1, a2))
        values |= {f"dco_b{other}_a{order}": value for order, value in enumerate(coefficients)}
    return values


def write(path, values):
    """Write the parameter file. Every key must be there, each a finite number but the corner's name."""
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise spice.SimError(f"parameter file: missing {missing}, unknown {unknown}")
    lines = ["# lovat model parameters, measured on transistors by bench/blocks.py"]
    for key in KEYS:
        value = values[key]
        if key == "corner":
            lines.append(f"{key} {value}")
            continue
        if not math.isfinite(float(value)):
            raise spice.SimError(f"parameter file: {key} is {value}")
        lines.append(f"{key} {float(value):.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """The parameter file as a dict, failing on a missing, unknown or unparsed key."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in KEYS or words[0] in values:
            raise spice.SimError(f"{path}:{number}: can't read '{line}'")
        try:
            values[words[0]] = words[1] if words[0] == "corner" else float(words[1])
        except ValueError:
            raise spice.SimError(f"{path}:{number}: '{words[1]}' is not a number") from None
    if missing := [key for key in KEYS if key not in values]:
        raise spice.SimError(f"{path}: no {', '.join(missing)}")
    return values
