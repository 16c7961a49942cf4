"""Tuning points of the regulator and DCO on transistors, and the band, tap and fine word for a target frequency."""

import concurrent.futures
import resource
import shutil
from pathlib import Path

import numpy as np

from . import edges, spice

TAP_LOW, TAP_HIGH = 0.54, 0.82
WORKERS = 2
# en releases the ring at 100 ps, and with the regulator in the deck the frequency is within 0.02% of its
# late value from 2 ns on (doc/notes/dco-startup-drift.md). Four edges are needed in the window, so the
# slowest point (band 3, tap 0 at ss, near 1 GHz) sets its length.
TUNE_START, TUNE_STOP = 2e-9, 6e-9
STEPS_A_CYCLE = 50
# Above the fastest code at each process (band 0, tap 127, fine word 0), for the first run of a point
# whose frequency is not known yet.
CEILING = {"tt": 7.5e9, "ss": 5.5e9, "ff": 12.0e9}


def tap_voltage(vdd, tap):
    return vdd * (TAP_LOW + (TAP_HIGH - TAP_LOW) * tap / 127)


def fine_lines(word, vdd):
    """Volts for fine_t0..6 and fine_b0..3 of a fine word."""
    if not 0 <= word <= 127:
        raise spice.SimError(f"fine word {word} is outside 0 to 127")
    upper = [vdd if word // 16 > k else 0.0 for k in range(7)]
    lower = [vdd if (word >> k) & 1 else 0.0 for k in range(4)]
    return upper, lower


def largest_step(frequency):
    return 1 / (STEPS_A_CYCLE * frequency)


def cpu_seconds():
    """CPU time of every finished child process so far, so the difference over a bench is its ngspice time."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def tune_point(point, folder, band, tap, word, guess=None):
    """One regulator and DCO run. guess is an upper estimate of its frequency and sets the largest step.

    A run that turns out to have fewer than STEPS_A_CYCLE steps a cycle is run once more with the step that
    its measured frequency asks for."""
    guess = guess or CEILING.get(point.process, max(CEILING.values()))
    found = _tune_run(point, folder, band, tap, word, largest_step(guess))
    if found["f"] * largest_step(guess) > 1.02 / STEPS_A_CYCLE:
        found = _tune_run(point, folder, band, tap, word, largest_step(found["f"] * 1.05))
    return found


def _tune_run(point, folder, band, tap, word, tmax):
    run = regulator_run(point, folder, band, tap, word, tmax)
    return {"band": band, "tap": tap, "word": word, "f": frequency(run["times"], run["clock"], point.vdd, TUNE_START),
            "vreg": run["vreg_avg"], "power": -run["ivdd"] * point.vdd, "tmax": tmax}


def ladder_line(tap):
    """The ladder's instance line with one tap selected and the bypass open."""
    if not 0 <= tap <= 127:
        raise spice.SimError(f"tap {tap} is outside 0 to 127")
    select = " ".join("sel_on" if k == tap else "vss" for k in range(128))
    # ngspice reads a node from an X line's 100th token on as a parameter when one has its name, so the
    # ladder's supply and the selected line get their own node names.
    return f"vsel_on sel_on vdd 0\nvladder vdd vdd_ladder 0\nxladder {select} vss vref vdd_ladder vss lovat_ladder\n"


def write_params(folder, point, band, tap, word, tmax, stop, ripple=None, switch=None):
    """loop.params for tb/regulator.spice. ripple is (amplitude, frequency, start) of a sine on vdd, and switch is
    (time, word) for a fine-word step."""
    upper, lower = fine_lines(word, point.vdd)
    late_upper, late_lower = fine_lines(switch[1] if switch else word, point.vdd)
    amplitude, fm, start = ripple or (0.0, 1e6, 0.0)
    names = {"p_vtap": tap_voltage(point.vdd, tap), "p_band0": point.vdd * (band & 1), "p_band1": point.vdd * (band >> 1),
             "p_tfrom": f"{TUNE_START * 1e9:g}n", "p_tstop": f"{stop * 1e9:g}n", "p_tmax": f"{tmax * 1e12:.3f}p",
             "p_ripple": amplitude, "p_fm": fm, "p_ripple_from": start, "p_switch": switch[0] if switch else 1.0}
    names |= {f"p_ft{k}": v for k, v in enumerate(upper)} | {f"p_fb{k}": v for k, v in enumerate(lower)}
    names |= {f"p_ft{k}_late": v for k, v in enumerate(late_upper)} | {f"p_fb{k}_late": v for k, v in enumerate(late_lower)}
    (Path(folder) / "loop.params").write_text(".param " + " ".join(f"{k}={v}" for k, v in names.items()) + "\n")


def regulator_run(point, folder, band, tap, word, tmax, stop=TUNE_STOP, ripple=None, switch=None, ladder=False):
    """One run of tb/loop_tune.sp: the LDO and DCO at a band, tap and fine word, with the ladder itself in place of
    the source at the tap's level if asked. Returns the deck's figures and the records of clk_dco, vreg and fine_t0."""
    folder = spice.prepare(folder, point)
    write_params(folder, point, band, tap, word, tmax, stop, ripple, switch)
    (folder / "reference.spice").write_text(ladder_line(tap) if ladder else "vtap vref 0 {p_vtap}\n")
    for deck in ("loop_tune.sp", "regulator.spice"):
        shutil.copy(spice.ROOT / "tb" / deck, folder / deck)
    found = spice.values(spice.run(folder / "loop_tune.sp", folder, minutes=20))
    for name in ("vreg_avg", "ivdd", "clk_dco_held"):
        if name not in found:
            raise spice.SimError(f"{folder}: the tuning run printed no {name}")
    if min(found["clk_dco_held"], point.vdd - found["clk_dco_held"]) > 0.05 * point.vdd:
        raise spice.SimError(f"{folder}: clk_dco rests at {found['clk_dco_held']:.3f} V while en is low, not at a rail")
    times, (clock, vreg, fine) = edges.read_table(folder / "clock.txt", 3)
    return found | {"times": times, "clock": clock, "vreg": vreg, "fine_t0": fine}


def frequency(times, clock, vdd, after):
    """Mean frequency over the whole periods between rising edges after a time."""
    rising = edges.crossings(times, clock, vdd / 2)
    rising = rising[rising >= after]
    if len(rising) < 4:
        raise edges.MeasureError(f"only {len(rising)} rising edges after {after * 1e9:.1f} ns, too few for a frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def tune(point, folder, target):
    """Band, tap and fine word for N x fref at this corner, and the fine gain there, from transistor runs."""
    folder = Path(folder)
    run = lambda band, tap, word, guess=None: (lambda: tune_point(point, folder / f"b{band}_t{tap}_f{word}", band, tap, word, guess))
    middle = parallel([run(band, 64, 64) for band in range(4)])
    slow_enough = [one for one in middle if one["f"] <= target] or [max(middle, key=lambda one: -one["f"])]
    band = min(slow_enough, key=lambda one: target - one["f"])["band"]
    ends = parallel([run(band, 0, 64), run(band, 127, 64)])
    curve = sorted([ends[0], ends[1], next(one for one in middle if one["band"] == band)], key=lambda one: one["tap"])
    taps = np.array([one["tap"] for one in curve])
    freqs = np.array([one["f"] for one in curve])
    if not freqs[0] <= target <= freqs[-1]:
        raise spice.SimError(f"band {band} spans {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz, which misses {target / 1e9:.2f} GHz")
    tap = int(round(float(np.interp(target, freqs, taps))))
    near = parallel([run(band, tap, word, 1.1 * target) for word in (64, 40, 88)])
    centre, low_word, high_word = near
    gain = (high_word["f"] - low_word["f"]) / (high_word["word"] - low_word["word"])
    if gain >= 0:
        raise spice.SimError(f"the fine word raises the frequency ({gain / 1e6:.2f} MHz per LSB); it must lower it")
    word = int(round(64 + (target - centre["f"]) / gain))
    if not 8 <= word <= 119:
        raise spice.SimError(f"tap {tap} needs fine word {word} for {target / 1e9:.2f} GHz, too near a rail")
    return {"band": band, "tap": tap, "word": word, "gain": gain, "f_mid": centre["f"], "vreg": centre["vreg"],
            "power_mw": centre["power"] * 1e3, "points": middle + ends + near}
