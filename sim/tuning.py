"""Tuning points of the regulator and DCO on transistors, and the band, tap and fine word for a target frequency."""

import argparse
import concurrent.futures
import contextvars
import json
import math
import re
import resource
import shutil
import sys
import threading
from pathlib import Path

import numpy as np

from . import edges, spice

TAP_LOW, TAP_HIGH = 0.54, 0.82
WORKERS = 2
# Every ngspice run of the tuning takes a slot, so searches side by side and the loop bench's TDC run stay at two.
SLOTS = threading.BoundedSemaphore(WORKERS)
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


def ladder_fractions(text=None):
    """Each tap's share of vdd from the ladder's resistor string, read from its netlist (ip/ladder.sp).

    The string runs from vss through t0 to t127 and on to vdd, one resistor a link."""
    text = text if text is not None else (spice.ROOT / "ip" / "ladder.sp").read_text()
    links = {}
    for first, second, value in re.findall(r"^R\w+\s+(\S+)\s+(\S+)\s+\{?([\d.eE+-]+)(?:\*rfac)?\}?", text, re.M | re.I):
        if {first, second} <= {"vss", "vdd"} | {f"t{k}" for k in range(128)}:
            links[frozenset((first, second))] = float(value)
    chain = ["vss"] + [f"t{k}" for k in range(128)] + ["vdd"]
    try:
        ohms = [links[frozenset(pair)] for pair in zip(chain, chain[1:])]
    except KeyError as missing:
        raise spice.SimError(f"the ladder's string has no resistor between {' and '.join(sorted(missing.args[0]))}") from None
    if len(links) != len(ohms) or min(ohms) <= 0:
        raise spice.SimError("the ladder's string is not one chain of positive resistors from vss to vdd")
    return list(np.cumsum(ohms)[:-1] / sum(ohms))


def fine_lines(word, vdd):
    """Volts for fine_t0..6 and fine_b0..3 of a fine word."""
    if not 0 <= word <= 127:
        raise spice.SimError(f"fine word {word} is outside 0 to 127")
    upper = [vdd if word // 16 > k else 0.0 for k in range(7)]
    lower = [vdd if (word >> k) & 1 else 0.0 for k in range(4)]
    return upper, lower


def start_levels(point, tap, word, dco=None):
    """.ic lines for decks that power up from 0 V: vref at its tap's level, and the gate node behind each fine line of
    the DCO (found through the resistor that feeds it) at its word's level.

    Through the closed bypass and the fine gates' RC of about 0.84 ns, both would take some 10 ns to settle from 0 V."""
    text = dco if dco is not None else (spice.ROOT / "ip" / "dco.sp").read_text()
    body = re.search(r"^\.subckt\s+lovat_dco\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SimError("the DCO's netlist holds no lovat_dco")
    upper, lower = fine_lines(word, point.vdd)
    levels = {f"fine_t{k}": level for k, level in enumerate(upper)} | {f"fine_b{k}": level for k, level in enumerate(lower)}
    lines = [f".ic v(vref)={point.vdd * ladder_fractions()[tap]:.6g}"]
    for line, level in levels.items():
        fed = re.search(rf"^R\w+\s+(?:{line}\s+(\w+)|(\w+)\s+{line})\s", body.group(1), re.M | re.I)
        if fed:
            lines.append(f".ic v(xdco.{fed.group(1) or fed.group(2)})={level:g}")
    return "\n".join(lines) + "\n"


def largest_step(frequency):
    return 1 / (STEPS_A_CYCLE * frequency)


def cpu_seconds():
    """CPU time of every finished child process so far, so the difference over a bench is its ngspice time."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def tune_point(point, folder, band, tap, word, guess=None, stop=TUNE_STOP):
    """One regulator and DCO run. guess is an upper estimate of its frequency and sets the largest step, and the
    frequency is read from TUNE_START to stop.

    A run that turns out to have fewer than STEPS_A_CYCLE steps a cycle is run once more with the step that
    its measured frequency asks for."""
    guess = guess or CEILING.get(point.process, max(CEILING.values()))
    found = _tune_run(point, folder, band, tap, word, largest_step(guess), stop=stop)
    if found["f"] * largest_step(guess) > 1.02 / STEPS_A_CYCLE:
        found = _tune_run(point, folder, band, tap, word, largest_step(found["f"] * 1.05), stop=stop)
    return found


def _tune_run(point, folder, band, tap, word, tmax, stop=TUNE_STOP):
    with SLOTS:
        run = regulator_run(point, folder, band, tap, word, tmax, stop=stop)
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


def write_params(folder, point, band, tap, word, tmax, stop, ripple=None, switch=None, window_from=TUNE_START, extra=None):
    """loop.params for tb/regulator.spice. ripple is (amplitude, frequency, start) of a sine on vdd, and switch is
    (time, word) for a fine-word step. window_from opens the measures' window, and extra adds parameters."""
    upper, lower = fine_lines(word, point.vdd)
    late_upper, late_lower = fine_lines(switch[1] if switch else word, point.vdd)
    amplitude, fm, start = ripple or (0.0, 1e6, 0.0)
    names = {"p_vtap": tap_voltage(point.vdd, tap), "p_band0": point.vdd * (band & 1), "p_band1": point.vdd * (band >> 1),
             "p_tfrom": f"{window_from * 1e9:g}n", "p_tstop": f"{stop * 1e9:g}n", "p_tmax": f"{tmax * 1e12:.3f}p",
             "p_ripple": amplitude, "p_fm": fm, "p_ripple_from": start, "p_switch": switch[0] if switch else 1.0}
    names |= {f"p_ft{k}": v for k, v in enumerate(upper)} | {f"p_fb{k}": v for k, v in enumerate(lower)}
    names |= {f"p_ft{k}_late": v for k, v in enumerate(late_upper)} | {f"p_fb{k}_late": v for k, v in enumerate(late_lower)}
    names |= extra or {}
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


def frequency(times, clock, vdd, after, before=math.inf):
    """Mean frequency over the whole periods between rising edges after a time, and before another if given."""
    rising = edges.crossings(times, clock, vdd / 2)
    rising = rising[(rising >= after) & (rising <= before)]
    if len(rising) < 4:
        raise edges.MeasureError(f"only {len(rising)} rising edges after {after * 1e9:.1f} ns, too few for a frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def parallel(jobs):
    # Each job runs in its own copy of the caller's context, so that a bench part's ledger and turn follow it.
    jobs = list(jobs)
    contexts = [contextvars.copy_context() for _ in jobs]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda context, job: context.run(job), contexts, jobs))


# search settings
# The inner window is the register block's reset value. The logic moves the tap and searches the fine word
# again at most RETRIES times when the word ends outside it.
INNER_WINDOW = (32, 95)
RETRIES = 2
MIDDLE = 64
FIRST_WORDS = (40, 88)
SPREAD = 8
CORRECTIONS = 2
REFERENCE = 250e6


def search(coarse, fine, target, window=INNER_WINDOW, retries=RETRIES):
    """Band, tap and fine word for a target frequency, found the way the logic's search finds them.

    coarse and fine each take a list of (band, tap, word) and return their frequencies, and may be the same function.
    coarse serves the SAR on the band with the tap and fine word at mid, the SAR on the tap, the single tap steps until
    the frequency crosses the target, a first estimate of the fine word from FIRST_WORDS and the gain over SPREAD words
    either side of it. fine serves the runs at the word itself, which correct it by that gain. A higher band or fine
    word is slower, a higher tap faster. Returns the codes, the gain and the frequency that fine gave at the word."""
    known = {}

    def measure(source, points):
        wanted = [one for one in dict.fromkeys(points) if (source, one) not in known]
        for one, value in zip(wanted, source(wanted) if wanted else []):
            if not (math.isfinite(value) and value > 0):
                raise edges.MeasureError(f"band {one[0]}, tap {one[1]}, fine word {one[2]} gave a frequency of {value}")
            known[(source, one)] = value
        return [known[(source, one)] for one in points]

    at_middle = lambda band, tap: measure(coarse, [(band, tap, MIDDLE)])[0]

    # SAR on the band, then on the tap
    band = 0
    for bit in (1, 0):
        if at_middle(band | 1 << bit, MIDDLE) > target:
            band |= 1 << bit
    tap = 0
    for bit in range(6, -1, -1):
        if at_middle(band, tap | 1 << bit) <= target:
            tap |= 1 << bit

    # single tap steps until the frequency crosses, keeping the nearer tap
    last = None
    while True:
        distance = at_middle(band, tap) - target
        faster = distance > 0
        if last is not None and faster != last[0]:
            if last[1] < abs(distance):
                tap = last[2]
            break
        step = -1 if faster else 1
        if not 0 <= tap + step <= 127:
            break
        last = (faster, abs(distance), tap)
        tap += step

    # fine word, with the tap moved while the word lies outside the inner window
    # After a move the coarse runs' estimate carries the offset that the fine runs showed at the last tap.
    moves, offset = 0, 0.0

    def move(word):
        """The tap one step towards bringing word into the window, or None where the logic would stop."""
        if moves == retries or window[0] <= word <= window[1]:
            return None
        if word > window[1] and tap > 0:
            return tap - 1
        if word < window[0] and tap < 127:
            return tap + 1
        return None

    while True:
        low, high = measure(coarse, [(band, tap, word) for word in FIRST_WORDS])
        gain = (high - low) / (FIRST_WORDS[1] - FIRST_WORDS[0])
        if gain >= 0:
            raise spice.SimError(f"at band {band}, tap {tap} the fine word raises the frequency ({gain / 1e6:.3f} MHz per LSB)")
        estimate = FIRST_WORDS[0] + (target - low) / gain + offset
        if (moved := move(estimate)) is not None:
            tap, moves = moved, moves + 1
            continue
        if not 0 <= estimate <= 127:
            raise spice.SimError(f"{target / 1e9:.4f} GHz is out of reach: band {band}, tap {tap} would need fine word "
                                 f"{estimate:.1f}")

        # the gain at the estimate, then the word itself
        pair = (max(int(round(estimate)) - SPREAD, 0), min(int(round(estimate)) + SPREAD, 127))
        low, high = measure(coarse, [(band, tap, word) for word in pair])
        gain = (high - low) / (pair[1] - pair[0])
        if gain >= 0:
            raise spice.SimError(f"at band {band}, tap {tap} the fine word raises the frequency ({gain / 1e6:.3f} MHz per LSB)")
        word = min(max(int(round(pair[0] + (target - low) / gain + offset)), 0), 127)
        tried = {}
        for _ in range(CORRECTIONS + 1):
            tried[word] = measure(fine, [(band, tap, word)])[0]
            step = int(round((target - tried[word]) / gain))
            if step == 0 or not 0 <= word + step <= 127 or word + step in tried:
                break
            word += step
        word = min(tried, key=lambda one: abs(tried[one] - target))
        if (moved := move(word)) is None:
            break
        tap, moves, offset = moved, moves + 1, offset + word - estimate

    if not window[0] <= word <= window[1]:
        raise spice.SimError(f"band {band}, tap {tap} needs fine word {word} for {target / 1e9:.4f} GHz, outside the inner "
                             f"window {window[0]} to {window[1]}")
    return {"band": band, "tap": tap, "word": word, "gain": gain, "f": tried[word], "runs": len(known)}


# preset runs
# The closed-loop decks run at a 2 ps largest step, and trap integration reads the ring's frequency lower at a
# larger one: at 4 GHz about 0.13% at the tuning runs' 4.7 ps and 0.02% at 2 ps against 0.5 ps. So the preset
# deck runs at the loop decks' step.
LOOP_STEP = 2e-12
# vref settles through the closed bypass with a time constant near 1 ns from the few mV that the power-up
# leaves, so the bypass opens only at 6 ns. The frequency is read over 4.5 to 6 ns with the bypass closed as
# well, for comparison.
PRESET_RAMP = 50e-12
PRESET_ENABLE = 1.0e-9
PRESET_CLOSED = 4.5e-9
PRESET_OPEN = 6.0e-9
PRESET_START, PRESET_STOP = 7.0e-9, 9.5e-9
# The ladder's hold switch opens 8 ns after the bypass at tt and 11.6 ns at ss (ip/ladder.sp), and the charge that
# it leaves moves vref by a few hundredths of a tap, about 0.08 mV and 0.04% of frequency at tt. The loop deck's PI
# closes after that, so the preset's last run reads the ring from 16 ns after the opening.
PRESET_LATE_START, PRESET_LATE_STOP = PRESET_OPEN + 16e-9, PRESET_OPEN + 18.5e-9
# The logic drives the select lines, which stay still in every loop run, through this kit buffer.
SELECT_DRIVER = "HB1xp67_ASAP7_75t_L"
STAND_IN = """* next stages: the spine buffer's and the prescaler's inputs, as in tb/regulator.spice
xload vss vdd clk_dco buffer_1 INVx2_ASAP7_75t_L
cbuffer_1 buffer_1 vss {4f*cfac}
cprescaler clk_dco vss {3f*cfac}

"""


def loaded_ladder_line(tap, driver=SELECT_DRIVER):
    """The ladder's instance for tb/loop_preset.sp, each select line behind its own kit buffer as behind the logic."""
    if not 0 <= tap <= 127:
        raise spice.SimError(f"tap {tap} is outside 0 to 127")
    buffers = "".join(f"xdrv_sel{k} vss vdd {'sel_on_src' if k == tap else 'vss'} sel{k} {driver}\n" for k in range(128))
    rows = [" ".join(f"sel{k}" for k in range(row, row + 16)) for row in range(0, 128, 16)]
    return buffers + "xladder " + "\n+ ".join(rows) + "\n+ bypass vref vdd_analog vss lovat_ladder\n"


def preset_run(point, folder, band, tap, word, ndiv, tmax=LOOP_STEP, stop=PRESET_STOP, ladder=True, bypass_open=PRESET_OPEN,
               stand_in=False, driver=SELECT_DRIVER, window_from=PRESET_START):
    """One run of tb/loop_preset.sp. The other arguments change one part of the loading each, for comparison: a source in
    place of the ladder (ladder "nominal" at the tuning deck's level for the tap, "string" at the level of the ladder's
    resistors), a bypass that stays closed (bypass_open None), the stand-in load of tb/regulator.spice, and another
    kit cell behind the select lines."""
    if not 12 <= ndiv <= 16:
        raise spice.SimError(f"N = {ndiv} is outside 12 to 16")
    folder = spice.prepare(folder, point)
    opening = bypass_open if bypass_open is not None else 2 * stop
    swallow = ndiv - 12
    write_params(folder, point, band, tap, word, tmax, stop, window_from=window_from,
                 extra={"p_ramp": f"{PRESET_RAMP * 1e9:g}n", "p_enable": f"{PRESET_ENABLE * 1e9:g}n", "p_open": f"{opening * 1e9:g}n"}
                 | {f"p_s{k}": point.vdd * ((swallow >> k) & 1) for k in range(3)})
    sources = {"nominal": "vtap vref 0 {p_vtap}\n", "string": f"vtap vref 0 {point.vdd * ladder_fractions()[tap]:.9g}\n"}
    (folder / "reference.spice").write_text(loaded_ladder_line(tap, driver) if ladder is True else sources[ladder])
    (folder / "start.spice").write_text(start_levels(point, tap, word))
    deck = (spice.ROOT / "tb" / "loop_preset.sp").read_text()
    if stand_in:
        deck = spice.edited(deck, [(("* the ring's next stages", ".options"), STAND_IN)])
    (folder / "loop_preset.sp").write_text(deck)
    found = spice.values(spice.run(folder / "loop_preset.sp", folder, minutes=20))
    for name in ("vreg_avg", "vref_avg", "ivdd", "clk_dco_held"):
        if name not in found:
            raise spice.SimError(f"{folder}: the preset run printed no {name}")
    if min(found["clk_dco_held"], point.vdd - found["clk_dco_held"]) > 0.05 * point.vdd:
        raise spice.SimError(f"{folder}: clk_dco rests at {found['clk_dco_held']:.3f} V while en is low, not at a rail")
    times, (clock, vreg, vref) = edges.read_table(folder / "clock.txt", 3)
    return {"band": band, "tap": tap, "word": word, "f": frequency(times, clock, point.vdd, window_from),
            "f_early": frequency(times, clock, point.vdd, PRESET_START, PRESET_STOP),
            "f_closed": frequency(times, clock, point.vdd, PRESET_CLOSED, min(opening, stop)),
            "vreg": found["vreg_avg"], "vref": found["vref_avg"], "power": -found["ivdd"] * point.vdd, "tmax": tmax,
            "times": times, "clock": clock}


def preset_point(point, folder, band, tap, word, ndiv, **variant):
    with SLOTS:
        found = preset_run(point, folder, band, tap, word, ndiv, **variant)
    return {key: value for key, value in found.items() if key not in ("times", "clock")}


def guess(records, band, tap):
    """An upper estimate of a point's frequency from the runs made so far in its band, or None without one.

    A tap step moves the frequency by about 1%, so the estimate allows 1.5% a tap upwards and 5% besides."""
    near = [one for one in records if one["band"] == band]
    if not near:
        return None
    nearest = min(near, key=lambda one: (abs(one["tap"] - tap), -one["f"]))
    return nearest["f"] * 1.015 ** max(tap - nearest["tap"], 0) * 1.05


def tune(point, folder, target, loaded=False):
    """Band, tap and fine word for target at this corner, and the fine gain there, from transistor runs.

    The search runs on tb/loop_tune.sp. With loaded, the runs at the fine word itself come from tb/loop_preset.sp,
    which loads the ring as the closed-loop decks do; those are the presets for runs started in lock."""
    folder = Path(folder)
    ndiv = int(round(target / REFERENCE))
    records = []
    guard = threading.Lock()

    def one_point(kind, band, tap, word):
        with guard:
            estimate = guess([one for one in records if one["deck"] == kind], band, tap) or guess(records, band, tap)
        if kind == "loaded":
            found = preset_point(point, folder / f"loaded_b{band}_t{tap}_f{word}", band, tap, word, ndiv)
        else:
            found = tune_point(point, folder / f"b{band}_t{tap}_f{word}", band, tap, word, estimate)
        found["deck"] = kind
        with guard:
            records.append(found)
        return found["f"]

    def source(kind):
        return lambda points: parallel([lambda one=one: one_point(kind, *one) for one in points])

    # A preset-deck run costs as much as some 35 tuning runs, so the search runs on the tuning deck alone and the
    # preset deck is read by the late run at the word that it finds.
    coarse = source("regulator")
    found = search(coarse, coarse, target)
    if loaded:
        found, final = settled_word(point, folder, found, ndiv, target, records, lambda *code: one_point("loaded", *code))
    else:
        final = next(one for one in records if (one["band"], one["tap"], one["word"]) ==
                     (found["band"], found["tap"], found["word"]))
    return found | {"ndiv": ndiv, "target": target, "loaded": loaded, "vreg": final["vreg"],
                    "power_mw": final["power"] * 1e3, "points": records}


# The hold switch moves the ring by up to about two fine LSBs. The tuning deck's word may lie further off on the
# preset deck (eight LSBs at ss and 125 C), and then one preset-deck run checks the word that the gain points to.
LATE_MOVES = 3


def settled_word(point, folder, found, ndiv, target, records, loaded):
    """The preset word from tb/loop_preset.sp. Its late run at the searched word reads the ring over the preset
    deck's early window and again after the ladder's hold switch has opened as well as the bypass, and the word moves
    from it by the gain. Where that move is over LATE_MOVES LSBs, loaded(band, tap, word) runs the preset deck at
    the word to which the early reading points, its frequency takes the late run's step from the hold switch, and
    the word moves from there by at most LATE_MOVES. The frequency is the reading plus the gain times the move."""
    band, tap, word, gain = found["band"], found["tap"], found["word"], found["gain"]
    with SLOTS:
        late = preset_run(point, folder / f"late_b{band}_t{tap}_f{word}", band, tap, word, ndiv, stop=PRESET_LATE_STOP,
                          window_from=PRESET_LATE_START)
    late = {key: value for key, value in late.items() if key not in ("times", "clock")} | {"deck": "late"}
    records.append(late)
    base, f_base, checked = word, late["f"], None
    step = int(round((target - f_base) / gain))
    if abs(step) > LATE_MOVES:
        pointed = word + int(round((target - late["f_early"]) / gain))
        if not 0 <= pointed <= 127:
            raise spice.SimError(f"the preset deck at fine word {word} points to word {pointed}, outside 0 to 127")
        checked = loaded(band, tap, pointed)
        base, f_base = pointed, checked + late["f"] - late["f_early"]
        step = int(round((target - f_base) / gain))
    step = max(-LATE_MOVES, min(LATE_MOVES, step, 127 - base), -base)
    settled = dict(found, word=base + step, f=f_base + step * gain, searched_word=word, late_word=word,
                   f_late=late["f"], f_late_early=late["f_early"], checked_word=base if checked is not None else None,
                   f_checked=checked, runs=found["runs"] + 1 + (checked is not None))
    return settled, late


def loading(point, folder, band, tap, word, ndiv):
    """The ring's frequency at one code under each part of the loop deck's loading, two runs at a time.

    Every figure is a frequency in Hz. The tuning deck runs at its own step and at the loop decks', over its own window
    and over the preset deck's; the preset deck runs with a source in place of the ladder at the tuning deck's level and
    at the level of the ladder's resistors, with the stand-in load of tb/regulator.spice, as it is, and with the
    BUFx2 of the other control lines behind the select lines. Each preset run gives the frequency with the bypass
    closed and after it has opened."""
    folder = Path(folder)
    tmax = largest_step(1.1 * ndiv * REFERENCE)
    runs = {
        "tuning": lambda: regulator_run(point, folder / "tuning", band, tap, word, tmax, stop=PRESET_STOP),
        "tuning_step": lambda: regulator_run(point, folder / "tuning_step", band, tap, word, LOOP_STEP, stop=PRESET_STOP),
        "nominal": lambda: preset_run(point, folder / "nominal", band, tap, word, ndiv, ladder="nominal"),
        "string": lambda: preset_run(point, folder / "string", band, tap, word, ndiv, ladder="string"),
        "stand_in": lambda: preset_run(point, folder / "stand_in", band, tap, word, ndiv, stand_in=True),
        "loaded": lambda: preset_run(point, folder / "loaded", band, tap, word, ndiv),
        "bufx2": lambda: preset_run(point, folder / "bufx2", band, tap, word, ndiv, driver="BUFx2_ASAP7_75t_L"),
    }
    found = dict(zip(runs, parallel([lambda job=job: _held(job) for job in runs.values()])))
    figures = {}
    for name in ("tuning", "tuning_step"):
        run = found.pop(name)
        figures[f"{name}_early"] = frequency(run["times"], run["clock"], point.vdd, TUNE_START, TUNE_STOP)
        figures[f"{name}_late"] = frequency(run["times"], run["clock"], point.vdd, PRESET_START)
    for name, one in found.items():
        figures[f"{name}_closed"] = one["f_closed"]
        figures[f"{name}_opened"] = one["f"]
    return figures


def _held(job):
    with SLOTS:
        return job()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Presets on transistors at one corner: python3 -m sim.tuning --corner ss --ndiv 12 16")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--ndiv", type=int, nargs="+", default=[16])
    parser.add_argument("--loaded", action="store_true", help="fine word and gain from tb/loop_preset.sp")
    parser.add_argument("--loading", type=int, nargs=3, metavar=("BAND", "TAP", "WORD"),
                        help="in place of the search, the frequency at one code with each part of the loop deck's loading")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "tuning" / point.name)
    started = cpu_seconds()
    record = {"corner": point.name}
    try:
        if args.loading:
            band, tap, word = args.loading
            found = loading(point, folder / "loading", band, tap, word, args.ndiv[0])
            for name, value in found.items():
                print(f"{name}_ghz = {value / 1e9:.6f}")
                print(f"{name}_ppm = {(value / found['tuning_early'] - 1) * 1e6:.0f}")
            record["loading"] = {"band": band, "tap": tap, "word": word, "f": found}
        else:
            for ndiv in args.ndiv:
                before = cpu_seconds()
                found = tune(point, folder / f"n{ndiv}", ndiv * REFERENCE, loaded=args.loaded)
                spent = cpu_seconds() - before
                print(f"N = {ndiv}: band {found['band']}, tap {found['tap']}, fine word {found['word']}, "
                      f"{found['f'] / 1e9:.5f} GHz, {found['gain'] / 1e6:.3f} MHz per fine LSB, {found['runs']} runs, "
                      f"{spent:.1f} CPU-s")
                print(f"n{ndiv}_offset_lsb = {(found['f'] - found['target']) / abs(found['gain']):.3f}")
                print(f"n{ndiv}_cpu_s = {spent:.1f}")
                record[f"n{ndiv}"] = found | {"cpu_s": spent}
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tuning.json").write_text(json.dumps(record, indent=1))
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
