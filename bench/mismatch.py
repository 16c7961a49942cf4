"""TDC zero under threshold mismatch over fixed seeds (doc/notes/tdc-mismatch.md). python3 -m bench.mismatch [--corner tt]"""

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import edges, spice
from sim.tuning import cpu_seconds, parallel

SEEDS = tuple(range(1, 21))
SIGMA = 0.010
TAPS = 40
MIDDLE = 20

# Each sensitivity flop has one device moved by three sigma, so the search's resolution is small beside the shift.
PROBE = 0.030
CHECK_SEEDS = (901, 902, 903, 904)
# The nominal flops are searched over a wide span and every other flop over a narrow one around its nominal flop's
# aperture. Both searches end at 0.22 ps.
SEARCH_RUNS = 7
SEARCH_SPAN = 28e-12
NEAR_RUNS = 5
NEAR_SPAN = 7e-12

# The nominal netlist powers up once, and every TDC run starts from its state at the first 20 ps mark from 300 ps
# on after which no node moves by more than 20 mV a mark. That is about where the edges come after a power-up of
# each run's own. The nodes left floating inside the flops keep part of that history, which moves the taps by
# tenths of a picosecond. The divided source leads by the delay of the divider's two stages against the
# reference's buffer at tt, so the seeds run near the zero.
POWER_UP = 700e-12
POWER_UP_FROM = 300e-12
POWER_UP_STEP = 20e-12
SETTLED = 0.020
DIV_AT = 7e-12
DIVIDER_LEAD = 23e-12
# The nominal run reaches past the sample clocks at ss. The other runs stop a number of line steps after their
# sample clocks: the TDC flops settle within 15 at every corner unless they sit at their apertures, and the
# slowest flops of the aperture search within 20.
NOMINAL_STOP = 460e-12
SEED_SETTLE = 15
FLOP_SETTLE = 20
# Flop decks: a first clock edge samples each flop's previous state, D goes back, and the searched edge follows.
# The supply ramp and the spacing of these events move the apertures by tenths of a picosecond, so they are kept
# as first set.
FIRST_CLOCK = 90e-12
D_BACK = 125e-12
CLOCK_LOW = 165e-12
CLOCK_AT = 250e-12
# Kit flops stop ngspice with a largest step of 3 ps or more, and one TDC run in 17 once did at 2 ps.
TMAX = ("2p", "1p")
# The zero must lie this close to the run that gives the thresholds.
REACH = 40e-12


@dataclass(frozen=True)
class Element:
    path: tuple
    nodes: tuple
    rest: tuple

    @property
    def kind(self):
        return self.path[-1][0].lower()

    def line(self, offset=None):
        name = self.path[-1][0].upper() + ".".join(self.path)
        extra = () if offset is None else (f"delvtrand={offset:.6g}",)
        return " ".join((name,) + self.nodes + self.rest + extra)


def decode(bits):
    """Signed TDC code from the 40 QN bits: passed bits counted after undoing the odd stages' inversion, less 20."""
    bits = [int(bit) for bit in bits]
    if len(bits) != TAPS or any(bit not in (0, 1) for bit in bits):
        raise edges.MeasureError(f"a TDC word needs {TAPS} bits of 0 or 1")
    return sum(bit ^ (k & 1) for k, bit in enumerate(bits)) - MIDDLE


def staircase_zero(thresholds, centre):
    """Middle of code 0 for a set of tap thresholds, where a tap passes while div_clk is earlier than its threshold.

    Code 0 runs from the 21st highest threshold up to the 20th, so the zero is halfway between them. A threshold of
    -inf is a tap that never passes near centre, and both thresholds must lie within REACH of centre, where the
    run that gave them was placed."""
    try:
        thresholds = np.asarray(thresholds, dtype=float)
    except (TypeError, ValueError):
        raise edges.MeasureError("thresholds must be numbers") from None
    if thresholds.shape != (TAPS,) or np.any(np.isnan(thresholds)) or np.any(thresholds == np.inf):
        raise edges.MeasureError(f"the zero needs a threshold, a number or -inf, for each of the {TAPS} taps")
    ordered = np.sort(thresholds)[::-1]
    low, high = ordered[MIDDLE], ordered[MIDDLE - 1]
    if low < centre - REACH or high > centre + REACH:
        raise edges.MeasureError("code 0 does not lie near the run that gave the thresholds")
    return float((low + high) / 2)


def worst_offset(zeros):
    """Largest zero magnitude over the seeds."""
    zeros = np.asarray(zeros, dtype=float)
    if zeros.ndim != 1 or len(zeros) == 0 or not np.all(np.isfinite(zeros)):
        raise edges.MeasureError("the worst offset needs one zero, a number, for each seed")
    return float(np.max(np.abs(zeros)))


def check_offsets(point, folder):
    """Gate voltage shift at constant current that delvtrand gives each device type, which must equal the offset."""
    folder = spice.prepare(folder, point)
    shutil.copy(spice.ROOT / "tb" / "delvtrand.sp", folder / "delvtrand.sp")
    found = spice.values(spice.run(folder / "delvtrand.sp", folder, minutes=5))
    shifts = [found.get(name, np.nan) for name in ("n_shift_mv", "p_shift_mv")]
    if not all(abs(shift - 10.0) < 0.2 for shift in shifts):
        raise spice.SimError(f"a 10 mV delvtrand moved the gate voltage at 1 uA by {shifts[0]:.3f} mV (n) and "
                             f"{shifts[1]:.3f} mV (p)")
    return shifts


def draw_offsets(count, seed, sigma=SIGMA):
    """Threshold offsets of count devices, normal with the given sigma, the same for the same seed."""
    if count < 1 or sigma <= 0:
        raise ValueError("offsets need one or more devices and a positive sigma")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


# netlist

def cell_library(folder):
    """Subcircuits of a run folder's cells.spice and every file it includes."""

    def read(path, depth=0):
        if depth > 8:
            raise spice.SimError(f"{path}: includes nest too deep")
        text = path.read_text()
        included = []
        for match in re.finditer(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", text, re.M | re.I):
            target = Path(match.group(1))
            included.append(read(target if target.is_absolute() else path.parent / target, depth + 1))
        return "\n".join([text] + included)

    return spice._subcircuits(read(Path(folder) / "cells.spice"))


def _words(line):
    return line.split("$")[0].split()


def flatten(cell, cells, prefix, nets):
    """Elements of a subcircuit with its instances expanded. nets maps its pins; its own nets get the prefix."""
    if cell not in cells:
        raise spice.SimError(f"the netlist has no subcircuit {cell}")
    pins, lines = cells[cell]
    nets = {pin.lower(): net for pin, net in nets.items()}
    if set(nets) != {pin.lower() for pin in pins}:
        raise spice.SimError(f"{cell}: pins {' '.join(pins)} were given as {' '.join(nets)}")
    # The kit's netlists name one net in upper case on devices and lower case on capacitors.
    node = lambda net: nets.get(net.lower(), ".".join(prefix + (net.lower(),)))
    found = []
    for line in lines:
        words = _words(line)
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "x":
            inner = words[-1]
            if inner not in cells or any("=" in word for word in words[1:-1]):
                raise spice.SimError(f"{cell}: can't expand {line}")
            found += flatten(inner, cells, prefix + (words[0],), dict(zip(cells[inner][0], map(node, words[1:-1]))))
        elif kind in "mn":
            found.append(Element(prefix + (words[0],), tuple(map(node, words[1:5])), tuple(words[5:])))
        elif kind in "rc":
            found.append(Element(prefix + (words[0],), tuple(map(node, words[1:3])), tuple(words[3:])))
        else:
            raise spice.SimError(f"{cell}: the mismatch bench does not know the element {line}")
    return found


def tdc_elements(cells):
    pins = ["ref", "div_clk"] + [f"q{k}" for k in range(TAPS)] + ["vdd", "vss"]
    return flatten("lovat_tdc", cells, ("tdc",), {pin: pin for pin in pins})


def divider_stage(cells):
    """The divider's inverter into cnt2_n and its output driver, with cnt2_n's other gates as loads and the wire loads.

    Every device that drives cnt2_n or div_clk is kept; a device whose gate alone is on cnt2_n becomes a gate load
    with its drain and source on its body."""
    pins = cells["lovat_div"][0] if "lovat_div" in cells else []
    own = {"div_clk": "div_clk", "vdd": "vdd", "vss": "vss"}
    elements = flatten("lovat_div", cells, ("div",), {pin: own.get(pin, f"div.{pin}") for pin in pins})
    driven = {"div_clk", "div.cnt2_n"}
    active, loads = [], []
    for element in elements:
        touching = driven & set(element.nodes)
        if element.kind in "mn" and {element.nodes[0], element.nodes[2]} & driven:
            active.append(element)
        elif element.kind in "mn" and element.nodes[1] in driven:
            body = element.nodes[3]
            loads.append(Element(element.path, (body, element.nodes[1], body, body), element.rest))
        elif element.kind == "c" and touching:
            loads.append(element)
    inputs = {element.nodes[1] for element in active} - driven
    if len(active) < 4 or inputs != {"div.cnt2"}:
        raise spice.SimError("the divider's output stage is not an inverter from cnt2 into cnt2_n and one onto div_clk")
    return active, loads


def devices(elements):
    return [element for element in elements if element.kind in "mn"]


# seed runs

def raw_voltages(text):
    """Times and node voltages of an ASCII ngspice raw file, without device-internal nodes and branch currents."""
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise spice.SimError("the raw file has no variables or values")
    head, values = text.split("Values:\n", 1)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    names = re.findall(r"^\t(\d+)\t(\S+)\t(\S+)", head.split("Variables:\n", 1)[1], re.M)
    if not points or not names or names[0][1] != "time" or "Flags: real" not in head:
        raise spice.SimError("the raw file's header is not one of real transient values")
    try:
        table = np.array(values.split(), dtype=float).reshape(int(points.group(1)), len(names) + 1)
    except ValueError:
        raise spice.SimError("the raw file's values do not match its header") from None
    found = {}
    for (_, name, kind), column in zip(names[1:], table[:, 2:].T):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            found[match.group(1)] = column
    if not found:
        raise spice.SimError("the raw file holds no node voltage")
    return table[:, 1], found


def seed_deck(active, passive, offsets, lead, stop, tmax, start=None):
    """The TDC and the divider's output stage with the bench's drivers and loads. Without a start the supply ramps up
    with both clocks low; with one every node begins at its voltage there, and both clocks rise once."""
    lines = ["lovat TDC mismatch run", ".include header.spice", ".include cells.spice", ".options method=trap klu", "",
             "vss vss 0 0"]
    if start is None:
        lines += ["vsup vdd 0 pwl(0 0 50p {vdd})", "vref refsource 0 0", "vdiv divsource 0 0"]
    else:
        lines += ["vsup vdd 0 {vdd}", f"vref refsource 0 pulse(0 {{vdd}} {(DIV_AT + lead) * 1e12:.3f}p 20p 20p 1980p 4n)",
                  f"vdiv divsource 0 pulse(0 {{vdd}} {DIV_AT * 1e12:g}p 20p 20p 1980p 4n)"]
    lines += ["xrefdriver vss vdd refsource ref BUFx2_ASAP7_75t_L", "xdivdriver vss vdd divsource div.cnt2 BUFx2_ASAP7_75t_L",
              "xfd vss vdd div_clk fd_q fd_q DFFHQNx1_ASAP7_75t_L", ""]
    lines += [element.line(offset) for element, offset in zip(active, offsets, strict=True)]
    lines += [element.line() for element in passive]
    lines += [f"xload{k} vss vdd q{k} qload{k} INVx1_ASAP7_75t_L" for k in range(TAPS)]
    if start is None:
        lines += ["", ".options interp", f".tran {POWER_UP_STEP * 1e12:g}p {stop * 1e12:g}p 0 {tmax} uic", "", ".control",
                  "run", "set filetype=ascii", "write powerup.raw"]
    else:
        lines += [""] + [f".ic v({node})={volts:.6g}" for node, volts in start.items()]
        probes = ["v(ref)", "v(div_clk)", "v(tdc.sample_even)", "v(tdc.sample_odd)"]
        probes += [f"v(tdc.line{k})" for k in range(TAPS)] + [f"v(q{k})" for k in range(TAPS)]
        lines += ["", f".tran 1p {stop * 1e12:.1f}p 0 {tmax} uic", "", ".control", "run",
                  f"wrdata seed.table {' '.join(probes)}"]
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Run a deck at a 2 ps largest step, and at 1 ps if ngspice stopped on a too small step."""
    for tmax in TMAX:
        (Path(folder) / name).write_text(text(tmax))
        try:
            spice.run(Path(folder) / name, folder, minutes=15)
        except spice.SimError as error:
            if "Timestep too small" in str(error) and tmax != TMAX[-1]:
                continue
            raise
        return tmax


def settled_state(times, nodes):
    """Time and node voltages at the first output from POWER_UP_FROM on after which no node moves by more than
    SETTLED from one output to the next, over at least the last 100 ps of the run."""
    names = list(nodes)
    table = np.array([nodes[name] for name in names])
    if len(times) < 2 or table.shape != (len(names), len(times)):
        raise edges.MeasureError("the power-up needs node voltages at two or more times")
    moving = np.max(np.abs(np.diff(table, axis=1)), axis=0) > SETTLED
    last = np.nonzero(moving)[0]
    index = max(last[-1] + 1 if len(last) else 0, int(np.searchsorted(times, POWER_UP_FROM - 0.01e-12)))
    if times[-1] - times[min(index, len(times) - 1)] < 100e-12 - 0.01e-12:
        if not len(last):
            raise edges.MeasureError("the power-up run ended too early to show that it settled")
        node = names[int(np.argmax(np.abs(table[:, last[-1] + 1] - table[:, last[-1]])))]
        raise edges.MeasureError(f"the power-up did not settle: {node} moved by more than {SETTLED * 1e3:g} mV "
                                 f"at {times[last[-1] + 1] * 1e12:.0f} ps")
    return float(times[index]), {name: float(volts[index]) for name, volts in zip(names, table)}


def power_up(point, folder, varied, fixed):
    """Settled node voltages of the nominal netlist after its supply ramps up, and their time."""
    folder = spice.prepare(folder, point)
    run_deck(folder, "powerup.sp", lambda step: seed_deck(varied, fixed, np.zeros(len(varied)), 0.0, POWER_UP, step))
    times, nodes = raw_voltages((folder / "powerup.raw").read_text())
    if abs(times[-1] - POWER_UP) > 0.01e-12:
        raise spice.SimError("the power-up run did not reach its end")
    return settled_state(times, nodes)


def seed_run(point, folder, bench, offsets, lead, stop):
    """One TDC run from the power-up's end. bench holds the varied and fixed elements and that state."""
    varied, fixed, start = bench
    folder = spice.prepare(folder, point)
    tmax = run_deck(folder, "seed.sp", lambda step: seed_deck(varied, fixed, offsets, lead, stop, step, start))
    times, waves = edges.read_table(folder / "seed.table", 4 + 2 * TAPS)
    return timing(times, waves, point.vdd / 2) | {"tmax": tmax, "lead": lead}


def last_crossing(times, volts, level, rising, after):
    found = edges.crossings(times, volts, level, rising)
    found = found[found > after]
    return found[-1] if len(found) else np.nan


def timing(times, waves, level):
    """Edge times of a seed run: the clocks at the TDC pins, the sample clocks, every tap and the sampled bits.

    A bit still between 20% and 80% of the supply at the end is marked unsettled."""
    ref, divided, even, odd = waves[:4]
    lines, bits = waves[4:4 + TAPS], waves[4 + TAPS:]
    t_ref = last_crossing(times, ref, level, True, 0.0)
    t_div = last_crossing(times, divided, level, True, 0.0)
    if np.isnan(t_ref) or np.isnan(t_div):
        raise edges.MeasureError("a clock at the TDC pins has no rising edge")
    clocks = [last_crossing(times, clock, level, True, t_ref) for clock in (even, odd)]
    if np.any(np.isnan(clocks)):
        raise edges.MeasureError("a sample clock has no rising edge after ref")
    taps = np.array([last_crossing(times, wave, level, k % 2 == 1, t_div) for k, wave in enumerate(lines)])
    reached = np.nonzero(~np.isnan(taps))[0]
    if len(reached) == 0 or np.any(reached != np.arange(len(reached))) or np.any(np.diff(taps[reached]) <= 0):
        raise edges.MeasureError("the div_clk edge did not pass the line's taps in order")
    word = [int(wave[-1] > level) for wave in bits]
    settled = [bool(abs(wave[-1] - level) > 0.6 * level) for wave in bits]
    before = [int(np.interp(clocks[k % 2] - 20e-12, times, wave) > level) for k, wave in enumerate(bits)]
    return {"phase": t_div - t_ref, "clocks": np.array(clocks), "taps": taps, "word": word, "settled": settled,
            "before": before, "end": times[-1]}


def thresholds(run, apertures):
    """Phase of div_clk against ref at which each tap stops passing: it passes while its line edge comes earlier
    than its aperture, measured from its own sample clock."""
    apertures = np.asarray(apertures, dtype=float)
    clocks = run["clocks"][np.arange(TAPS) % 2]
    found = run["phase"] + apertures - (run["taps"] - clocks)
    # A tap the edge never reached stands far below every phase searched, or its place in the code is not known.
    unreached = np.isnan(run["taps"])
    if np.any(unreached):
        latest = run["phase"] + np.max(apertures) - (run["end"] - np.max(run["clocks"]))
        if latest > run["phase"] - REACH:
            raise edges.MeasureError("the run ended before the div_clk edge reached taps near the zero")
        found[unreached] = -np.inf
    return found


def disagreement(run, passed, failed):
    """Largest distance from its aperture of a tap whose sampled bit differs from the one the aperture gives. Each tap
    is judged by the aperture for the state its flop held before the edge.

    A flop still resolving at the end of the run sits at its own aperture, so its whole distance counts."""
    clocks = run["clocks"][np.arange(TAPS) % 2]
    worst = 0.0
    for k, (bit, before, settled) in enumerate(zip(run["word"], run["before"], run["settled"])):
        aperture = passed[k] if before ^ (k & 1) else failed[k]
        margin = aperture - (run["taps"][k] - clocks[k])
        if np.isnan(margin):
            continue
        if not settled or bool(bit ^ (k & 1)) != (margin > 0):
            worst = max(worst, abs(margin))
    return worst


def seed_stop(nominal, lead, settle):
    """End of a run at the given lead: the nominal run's later sample clock, moved by that lead, and the settling."""
    return float(np.max(nominal["clocks"])) + lead - nominal["lead"] + settle


# flop apertures

def edge_points(times, volts, level, after, place, before=20e-12, beyond=30e-12, spacing=2e-12):
    """PWL points of the last rising edge of a recorded node, moved so that it crosses level at place."""
    edge = last_crossing(times, volts, level, True, after)
    if np.isnan(edge):
        raise edges.MeasureError("a recorded clock edge for the flop decks is missing")
    grid = edge + np.arange(-before, beyond + spacing / 2, spacing)
    return list(zip(grid - edge + place, np.interp(grid, times, volts)))


def clock_points(times, volts, level):
    """The recorded sample clock edge at FIRST_CLOCK and CLOCK_AT, low again from CLOCK_LOW."""
    first = edge_points(times, volts, level, 0.0, FIRST_CLOCK)
    second = edge_points(times, volts, level, 0.0, CLOCK_AT)
    points = [(0.0, first[0][1])] + first + [(CLOCK_LOW, first[-1][1]), (CLOCK_LOW + 20e-12, second[0][1])] + second
    return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in points)


def ramp_time(times, volts, vdd, rising, after):
    """Time a straight ramp takes over the whole swing, from the 10% to 90% time of a node's last edge."""
    low, high = (last_crossing(times, volts, share * vdd, rising, after) for share in (0.1, 0.9))
    if np.isnan(low) or np.isnan(high) or (high - low) * (1 if rising else -1) <= 0:
        raise edges.MeasureError("a recorded line edge for the flop decks is missing")
    return abs(high - low) / 0.8


def line_stage(cells, tap):
    """Line stage driving tap and the stage after it, from the TDC netlist, as elements on nets in, d and next."""
    rename = {f"line{tap - 1}": "in", f"line{tap}": "d", f"line{tap + 1}": "next", "vdd": "vdd", "vss": "vss"}
    kept = []
    for line in cells["lovat_tdc"][1]:
        words = _words(line)
        if not words or words[0][0].lower() not in "nc":
            continue
        split = 5 if words[0][0].lower() == "n" else 3
        nodes = words[1:split]
        if f"line{tap}" in nodes or (f"line{tap + 1}" in nodes and f"line{tap + 2}" not in nodes):
            if not set(nodes) <= set(rename):
                raise spice.SimError(f"the line stage at tap {tap} has a net the flop deck does not know: {line}")
            kept.append(Element((words[0],), tuple(rename[net] for net in nodes), tuple(words[split:])))
    if len(kept) < 5:
        raise spice.SimError(f"the TDC netlist has no line stage at tap {tap}")
    return kept


def flop_deck(cells, nominal, tables, places, stop, tmax):
    """Single flops, each behind a copy of a line stage, clocked by copies of the nominal run's sample clocks.

    nominal holds that run's times, waves and mid-rail level, and tables gives every flop's parity, previous state
    and offsets."""
    times, waves, level = nominal
    vdd = 2 * level
    lines = ["lovat TDC flop apertures", ".include header.spice", ".include cells.spice", ".options method=trap klu", "",
             "vsup vdd 0 pwl(0 0 50p {vdd})", "vss vss 0 0"]
    for parity, name in enumerate(("even", "odd")):
        lines.append(f"vclock_{name} clock_{name} 0 pwl({clock_points(times, waves[2 + parity], level)})")
    for index, ((parity, prior, offsets), place) in enumerate(zip(tables, places, strict=True)):
        tap = MIDDLE + parity
        # A PWL copy of the tap's edge put a breakpoint every picosecond on every source and slowed these decks
        # several times over, so the stage gets a straight ramp with the same 10 to 90% time.
        rise = ramp_time(times, waves[4 + tap - 1], vdd, parity == 0, 0.0)
        early, late = (0.0, vdd) if parity == 0 else (vdd, 0.0)
        start = CLOCK_AT + place - rise / 2
        if start < CLOCK_LOW + 20e-12:
            raise edges.MeasureError(f"flop {index} of the aperture search needs its D edge before the clock is low")
        # The stage's input sits at its later level for the first clock edge when the flop must start passed.
        first = late if prior else early
        points = [(0.0, first), (D_BACK, first), (D_BACK + rise, early), (start, early), (start + rise, late)]
        lines.append(f"vin{index} flop{index}.in 0 pwl({' '.join(f'{t * 1e12:.3f}p {v:.4f}' for t, v in points)})")
        for element in line_stage(cells, tap):
            nets = tuple(net if net in ("vdd", "vss") else f"flop{index}.{net}" for net in element.nodes)
            lines.append(Element((f"flop{index}",) + element.path, nets, element.rest).line())
        net = f"clock_{('even', 'odd')[parity]}"
        pins = {"VSS": "vss", "VDD": "vdd", "CLK": net, "D": f"flop{index}.d", "QN": f"flop{index}.qn"}
        flop = flatten("DFFHQNx1_ASAP7_75t_L", cells, (f"flop{index}",), pins)
        found = devices(flop)
        if len(found) != len(offsets):
            raise spice.SimError(f"the kit flop has {len(found)} devices, not {len(offsets)}")
        lines += [element.line(offset) for element, offset in zip(found, offsets)]
        lines += [element.line() for element in flop if element.kind not in "mn"]
        lines.append(f"xload{index} vss vdd flop{index}.qn flop{index}.load INVx1_ASAP7_75t_L")
    probes = ["v(clock_even)", "v(clock_odd)"] + [f"v(flop{k}.d) v(flop{k}.qn)" for k in range(len(tables))]
    lines += ["", f".tran 1p {stop * 1e12:.1f}p 0 {tmax} uic", "", ".control", "run", f"wrdata flops.table {' '.join(probes)}",
              f"echo {spice.DONE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_tables(count):
    """Flops of the aperture search for each parity as (parity, prior, offsets): nominal after a passed and after a
    failed sample, each device moved by PROBE after a passed one, then random checks after either."""
    tables = []
    for parity in (0, 1):
        tables += [(parity, 1, np.zeros(count)), (parity, 0, np.zeros(count))]
        tables += [(parity, 1, PROBE * np.eye(count)[j]) for j in range(count)]
        tables += [(parity, index % 2, draw_offsets(count, seed)) for index, seed in enumerate(CHECK_SEEDS)]
    return tables


def search(point, folder, cells, nominal, tables, centres, span, runs, stop):
    """Bisection of every flop's D edge place over span around its centre, all flops in one deck a run.

    Gives each flop's aperture (line edge at D less sample clock at CLK) halfway between the last pass and the last
    failure, the middles of the final brackets of places, and the largest half bracket."""
    low = np.asarray(centres, dtype=float) - span / 2
    high = low + span
    passed_at, failed_at = np.full(len(tables), np.nan), np.full(len(tables), np.nan)
    level, unsettled = nominal[2], []
    for run in range(runs):
        places = (low + high) / 2
        where = spice.prepare(Path(folder) / f"search{run}", point)
        run_deck(where, "flops.sp", lambda step: flop_deck(cells, nominal, tables, places, stop, step))
        times, waves = edges.read_table(where / "flops.table", 2 + 2 * len(tables))
        clocks = [last_crossing(times, waves[parity], level, True, CLOCK_LOW) for parity in (0, 1)]
        for index, (parity, prior, _) in enumerate(tables):
            d, qn = waves[2 + 2 * index], waves[3 + 2 * index]
            edge = last_crossing(times, d, level, parity == 1, CLOCK_LOW)
            if np.isnan(edge) or np.isnan(clocks[parity]):
                raise edges.MeasureError(f"flop {index} of the aperture search has no D or clock edge")
            if bool(int(np.interp(CLOCK_AT - 25e-12, times, qn) > level) ^ parity) != bool(prior):
                raise edges.MeasureError(f"flop {index} of the aperture search did not start in the state it was set to")
            if abs(qn[-1] - level) < 0.6 * level:
                unsettled.append((index, edge - clocks[parity]))
            if bool(int(qn[-1] > level) ^ parity):
                low[index], passed_at[index] = places[index], edge - clocks[parity]
            else:
                high[index], failed_at[index] = places[index], edge - clocks[parity]
    if np.any(np.isnan(passed_at)) or np.any(np.isnan(failed_at)):
        raise edges.MeasureError("an aperture lies outside the search's span")
    found = (passed_at + failed_at) / 2
    resolution = np.max(np.abs(failed_at - passed_at)) / 2
    # A flop that had not settled by the end of a run must have been at its aperture, or the runs are too short.
    for index, at in unsettled:
        if abs(at - found[index]) > 2 * resolution:
            raise edges.MeasureError(f"flop {index} of the aperture search was still resolving at the end of a run, "
                                     f"{abs(at - found[index]) * 1e12:.2f} ps from its aperture")
    return found, (low + high) / 2, resolution


def apertures(point, folder, cells, nominal, guess, settle):
    """Aperture of every flop in flop_tables and the coarser resolution of the two searches. The nominal flops are
    searched over SEARCH_SPAN around guess (one place for each parity), and every other flop over NEAR_SPAN around
    the place found for its nominal flop."""
    count = len(devices(flatten("DFFHQNx1_ASAP7_75t_L", cells, ("flop",),
                                {pin: pin for pin in cells["DFFHQNx1_ASAP7_75t_L"][0]})))
    tables = flop_tables(count)
    base = [index for index, (_, _, offsets) in enumerate(tables) if not np.any(offsets)]
    rest = [index for index in range(len(tables)) if index not in base]
    stop = CLOCK_AT + settle
    found = np.zeros(len(tables))
    found[base], places, first = search(point, Path(folder) / "nominal", cells, nominal, [tables[index] for index in base],
                                        [guess[tables[index][0]] for index in base], SEARCH_SPAN, SEARCH_RUNS, stop)
    middle = {tables[index][:2]: place for index, place in zip(base, places)}
    found[rest], _, second = search(point, Path(folder) / "near", cells, nominal, [tables[index] for index in rest],
                                    [middle[tables[index][:2]] for index in rest], NEAR_SPAN, NEAR_RUNS, stop)
    return tables, found, max(first, second)


def nominal_zero(point, folder):
    """The zero of the nominal netlist, the TDC behind the divider's output stage with no offsets, with every aperture
    in the middle of its flop's hysteresis, as the bench takes it; and the two hysteresis widths (even, odd). It runs
    the bench's power-up, its nominal run and the search of its four nominal flops, and no seeds."""
    folder = Path(folder)
    cells = cell_library(spice.prepare(folder / "netlist", point))
    active, loads = divider_stage(cells)
    tdc = tdc_elements(cells)
    varied = active + devices(tdc)
    fixed = loads + [element for element in tdc if element.kind not in "mn"]
    _, state = power_up(point, folder / "powerup", varied, fixed)
    nominal = seed_run(point, folder / "nominal", (varied, fixed, state), np.zeros(len(varied)), DIVIDER_LEAD, NOMINAL_STOP)
    step = np.nanmean(np.diff(nominal["taps"]))
    if nominal["end"] < np.max(nominal["clocks"]) + FLOP_SETTLE * step:
        raise edges.MeasureError("the nominal run ended before its flops had settled")
    times, waves = edges.read_table(folder / "nominal" / "seed.table", 4 + 2 * TAPS)
    places = [aperture - step for aperture in aperture_guess(nominal)]
    count = len(devices(flatten("DFFHQNx1_ASAP7_75t_L", cells, ("flop",),
                                {pin: pin for pin in cells["DFFHQNx1_ASAP7_75t_L"][0]})))
    tables = [(parity, prior, np.zeros(count)) for parity in (0, 1) for prior in (1, 0)]
    found, _, resolution = search(point, folder / "flops", cells, (times, waves, point.vdd / 2), tables,
                                  [places[parity] for parity, _, _ in tables], SEARCH_SPAN, SEARCH_RUNS,
                                  CLOCK_AT + FLOP_SETTLE * step)
    # rows: parity; columns: after a failed and after a passed sample, as aperture_model gives them
    base = np.array([[found[1], found[0]], [found[3], found[2]]])
    middle = base.mean(axis=1)
    zero = staircase_zero(thresholds(nominal, middle[np.arange(TAPS) % 2]), nominal["phase"])
    return {"zero": float(zero), "hysteresis": tuple(float(h) for h in base[:, 1] - base[:, 0]),
            "resolution": float(resolution), "code": int(decode(nominal["word"]))}


def aperture_model(tables, found):
    """Nominal apertures of each parity after a failed and after a passed sample (indexed by the passed bit), the shift
    a volt of offset on each flop device gives, and the model's largest error on the random checks."""
    nominal, slopes, error = np.zeros((2, 2)), [], 0.0
    for parity in (0, 1):
        rows = [index for index, (side, _, _) in enumerate(tables) if side == parity]
        count = len(tables[rows[0]][2])
        nominal[parity] = found[rows[1]], found[rows[0]]
        slope = (found[rows[2:2 + count]] - nominal[parity][1]) / PROBE
        for index in rows[2 + count:]:
            _, prior, offsets = tables[index]
            error = max(error, abs(nominal[parity][prior] + slope @ offsets - found[index]))
        slopes.append(slope)
    return nominal, np.array(slopes), error


def tap_apertures(elements, offsets, nominal, slopes):
    """Aperture of each tap's flop with its own devices' offsets. nominal holds one aperture for each parity."""
    found = np.zeros(TAPS)
    for k in range(TAPS):
        mine = np.array([offset for element, offset in zip(elements, offsets) if element.path[:2] == ("tdc", f"Xflop{k}")])
        if len(mine) != slopes.shape[1]:
            raise spice.SimError(f"flop {k} of the TDC has {len(mine)} devices, not {slopes.shape[1]}")
        found[k] = nominal[k % 2] + slopes[k % 2] @ mine
    return found


def spread_leads(lead, step, count):
    """Leads of the seed runs, evenly over one and a half line steps either side of lead."""
    return [lead] if count == 1 else list(np.linspace(lead - 1.5 * step, lead + 1.5 * step, count))


def aperture_guess(run):
    """Aperture of each parity from the taps of one run: between the latest passing and the earliest failing tap."""
    margin = run["taps"] - run["clocks"][np.arange(TAPS) % 2]
    guess = []
    for parity in (0, 1):
        taps = [k for k in range(parity, TAPS, 2) if not np.isnan(margin[k])]
        passed = [margin[k] for k in taps if run["word"][k] ^ parity]
        failed = [margin[k] for k in taps if not run["word"][k] ^ parity]
        if not passed or not failed:
            raise edges.MeasureError("the nominal run has no passing and failing tap of each parity")
        guess.append((max(passed) + min(failed)) / 2)
    return guess


def verify(point, folder, bench, stop_at, checks):
    """Runs either side of the two thresholds that bound each zero, with the codes found and the codes expected."""
    jobs, expected = [], []
    for seed, offsets, limits, run in checks:
        bounds = np.sort(limits)[::-1][MIDDLE - 1:MIDDLE + 1]
        for bound in bounds:
            for side in (-0.5e-12, 0.5e-12):
                lead = run["lead"] + run["phase"] - bound - side
                where = folder / f"seed{seed}_{(bound + side) * 1e12:+.2f}ps"
                jobs.append(lambda where=where, offsets=offsets, lead=lead:
                            seed_run(point, where, bench, offsets, lead, stop_at(lead)))
                expected.append((seed, limits))
    for (seed, limits), found in zip(expected, parallel(jobs)):
        wanted = int(np.sum(limits > found["phase"])) - MIDDLE
        label = "nominal" if seed == 0 else f"seed {seed}"
        print(f"check {label}: at {found['phase'] * 1e12:+.2f} ps code {decode(found['word']):+d}, thresholds give {wanted:+d}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first few seeds only, while designing")
    parser.add_argument("--verify", action="store_true",
                        help="also run the nominal netlist and the first seed half a picosecond either side of the taps "
                             "that bound their zero, and compare the codes with the ones the thresholds give")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or (os.environ["SIGNOFF_DIR"] if spice.under_signoff() else spice.ROOT / "build" / "mismatch" / point.name))
    started = cpu_seconds()
    seeds = SEEDS[:args.seeds]
    try:
        shifts = check_offsets(point, folder / "delvtrand")
        print(f"a 10 mV delvtrand lowers the threshold by {shifts[0]:.3f} mV (n) and {shifts[1]:.3f} mV (p), "
              "from the gate voltage at 1 uA")
        cells = cell_library(spice.prepare(folder / "netlist", point))
        active, loads = divider_stage(cells)
        tdc = tdc_elements(cells)
        varied = active + devices(tdc)
        fixed = loads + [element for element in tdc if element.kind not in "mn"]
        print(f"devices with offsets: {len(varied)} (divider output stage {len(active)}, TDC {len(varied) - len(active)}); "
              f"sigma {SIGMA * 1e3:g} mV by delvtrand; seeds {seeds[0]} to {seeds[-1]}")

        settled_at, state = power_up(point, folder / "powerup", varied, fixed)
        print(f"every run starts from the nominal netlist's state {settled_at * 1e12:.0f} ps into its power-up")
        bench = (varied, fixed, state)
        nominal = seed_run(point, folder / "nominal", bench, np.zeros(len(varied)), DIVIDER_LEAD, NOMINAL_STOP)
        step = np.nanmean(np.diff(nominal["taps"]))
        settle = SEED_SETTLE * step
        if nominal["end"] < np.max(nominal["clocks"]) + FLOP_SETTLE * step:
            raise edges.MeasureError("the nominal run ended before its flops had settled")
        times, waves = edges.read_table(folder / "nominal" / "seed.table", 4 + 2 * TAPS)
        record = (times, waves, point.vdd / 2)
        places = [aperture - step for aperture in aperture_guess(nominal)]
        # A nominal run off code 0 moves the seeds by its code in line steps.
        lead = DIVIDER_LEAD - decode(nominal["word"]) * step
        stop_at = lambda lead: seed_stop(nominal, lead, settle)
        jobs = [lambda: apertures(point, folder / "flops", cells, record, places, FLOP_SETTLE * step)]
        # The seed runs are spread over three line steps around the zero, so that their sampled bits test the
        # apertures of both parities near the zero. Each parity's taps are two steps apart.
        jobs += [(lambda seed=seed, moved=moved: seed_run(point, folder / f"seed{seed}", bench, draw_offsets(len(varied), seed),
                                                          moved, stop_at(moved)))
                 for seed, moved in zip(seeds, spread_leads(lead, step, len(seeds)))]
        (tables, found, resolution), *runs = parallel(jobs)
        base, slopes, model_error = aperture_model(tables, found)
        hysteresis = base[:, 1] - base[:, 0]
        print(f"flop decks: apertures (line edge at D less sample clock at CLK) after a passed and a failed sample, even "
              f"{base[0, 1] * 1e12:.2f} and {base[0, 0] * 1e12:.2f} ps, odd {base[1, 1] * 1e12:.2f} and {base[1, 0] * 1e12:.2f} ps, "
              f"searched to +-{resolution * 1e12:.3f} ps; linear offset model within {model_error * 1e12:.3f} ps on "
              f"{len(CHECK_SEEDS)} random flops of each parity")

        # The zero is taken with every aperture in the middle of its flop's hysteresis.
        zeros, worst_disagreement, checks = [], 0.0, []
        for seed, run in [(0, nominal)] + list(zip(seeds, runs)):
            offsets = np.zeros(len(varied)) if seed == 0 else draw_offsets(len(varied), seed)
            passed, failed = (tap_apertures(varied, offsets, base[:, prior], slopes) for prior in (1, 0))
            limits = thresholds(run, (passed + failed) / 2)
            zero = staircase_zero(limits, run["phase"])
            if args.verify and seed in (0, seeds[0]):
                checks.append((seed, offsets, limits, run))
            away = disagreement(run, passed, failed)
            worst_disagreement = max(worst_disagreement, away)
            label = "nominal" if seed == 0 else f"seed {seed}"
            print(f"{label}: run at {run['phase'] * 1e12:+.2f} ps gave code {decode(run['word']):+d}, zero {zero * 1e12:+.2f} ps, "
                  f"largest step {run['tmax']}" + (f", a tap off its aperture by {away * 1e12:.2f} ps" if away else ""))
            zeros.append(zero)
        if checks:
            verify(point, folder / "verify", bench, stop_at, checks)
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"zero_nominal_ps = {zeros[0] * 1e12:.3f}")
    for seed, zero in zip(seeds, zeros[1:]):
        print(f"zero_seed{seed}_ps = {zero * 1e12:.3f}")
    print(f"zero_mean_ps = {np.mean(zeros[1:]) * 1e12:.3f}")
    if len(zeros) > 2:
        print(f"zero_sigma_ps = {np.std(zeros[1:], ddof=1) * 1e12:.3f}")
    print(f"aperture_model_error_ps = {model_error * 1e12:.3f}")
    print(f"hysteresis_even_ps = {hysteresis[0] * 1e12:.3f}")
    print(f"hysteresis_odd_ps = {hysteresis[1] * 1e12:.3f}")
    print(f"aperture_disagreement_ps = {worst_disagreement * 1e12:.3f}")
    print(f"offset_ps = {worst_offset(zeros[1:]) * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
