"""Fine-word carry: the mean period while the word toggles across a carry every reference cycle, against the two
static words, from tb/dco_carry.sp.

python3 -m bench.carry [--corner tt] [--cycles 40]"""

import argparse
import sys
from pathlib import Path

import numpy as np

from sim import edges, spice
from sim.tuning import cpu_seconds

# each pair is (word, word + 1) across a carry of the binary bits into a thermometer bit
PAIRS = (47, 63)
REFERENCE = 4e-9
# The regulator settles for 4 ns after the start and after the step from word a to b. Every reading ends 0.5 ns
# before the next switch, and the toggling is read from its second pair on, so its ends sit at the same point
# of the toggling.
SETTLE, GAP, MARGIN = 4e-9, 4e-9, 0.5e-9
STATIC = 12e-9
CYCLES = 40
LIMIT = 0.5


def windows(static, cycles):
    """Start and end of the three readings of a run: word a alone, word b alone, and the toggling."""
    if cycles < 4 or cycles % 2:
        raise edges.MeasureError(f"the toggling must run two or more whole word pairs, not {cycles} cycles")
    t1 = SETTLE + static + MARGIN
    t2 = t1 + GAP + static + MARGIN
    return (SETTLE, SETTLE + static), (t1 + GAP, t1 + GAP + static), (t2 + 2 * REFERENCE - MARGIN, t2 + cycles * REFERENCE - MARGIN)


def phase(rising, at):
    """Cycles of a clock at the given times: the index of its rising edges, interpolated between them."""
    rising = np.asarray(rising, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if len(rising) < 2 or np.any(np.diff(rising) <= 0):
        raise edges.MeasureError("a phase needs two or more rising edges in order")
    if np.any(at < rising[0]) or np.any(at > rising[-1]):
        raise edges.MeasureError(f"a time from {at.min() * 1e9:.3f} to {at.max() * 1e9:.3f} ns lies outside the edges "
                                 f"({rising[0] * 1e9:.3f} to {rising[-1] * 1e9:.3f} ns)")
    return np.interp(at, rising, np.arange(len(rising), dtype=float))


def mean_period(rising, start, stop, least=8):
    """Mean period from start to stop, from the phase at both ends."""
    inside = np.sum((np.asarray(rising) >= start) & (np.asarray(rising) <= stop))
    if inside < least:
        raise edges.MeasureError(f"{inside} edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, fewer than {least}")
    cycles = np.diff(phase(rising, [start, stop]))[0]
    return (stop - start) / cycles


def pair_periods(rising, static, cycles):
    """Mean periods of word a, word b and the toggling in one run."""
    return tuple(mean_period(rising, start, stop) for start, stop in windows(static, cycles))


def read_run(path, vdd, static, cycles):
    """The three mean periods from a run's record of clk_dco."""
    times, (clock,) = edges.read_table(path, 1)
    return pair_periods(edges.crossings(times, clock, vdd / 2), static, cycles)


def carry_errors(found):
    """Each pair's toggling period less the mean of its two static periods, in fine LSBs.

    found maps word a to (period a, period b, period toggling), with word b = word a + 1. The LSB is the period
    step from the lowest word a to the highest word b over the words between, so a higher word must be slower."""
    if not found:
        raise edges.MeasureError("no carry pair was read")
    low, high = min(found), max(found)
    span = high + 1 - low
    lsb = (found[high][1] - found[low][0]) / span
    if span < 2 or not lsb > 0:
        raise edges.MeasureError(f"words {low} to {high + 1} give a period step of {lsb * 1e15:.3f} fs an LSB; a higher "
                                 "word must give a longer period")
    return {word: (toggled - (first + second) / 2) / lsb for word, (first, second, toggled) in found.items()}, lsb


def run(point, folder, pairs=PAIRS, band=None, vtap=None, static=STATIC, cycles=CYCLES, tmax=4.5e-12):
    """The carry deck for some of the pairs, at a band and tap level, or at the band 0 level for 4.0 GHz that the
    deck finds itself. Returns each pair's three periods and the tap level."""
    folder = spice.prepare(folder, point)
    changes = [("let static = 12n", f"let static = {static:.6e}"), ("let cycles = 40", f"let cycles = {cycles:d}"),
               ("let tmax = 4.5p", f"let tmax = {tmax:.6e}"), ("foreach pair 47 63", "foreach pair " + " ".join(map(str, pairs)))]
    if band is not None:
        changes += [("let search = 1", "let search = 0"), ("let band = 0", f"let band = {band:d}"),
                    ("let vtap = 0", f"let vtap = {vtap:.6f}")]
    (folder / "dco_carry.sp").write_text(spice.edited((spice.ROOT / "tb" / "dco_carry.sp").read_text(), changes))
    found = spice.values(spice.run(folder / "dco_carry.sp", folder, minutes=30))
    if "vtap_v" not in found:
        raise spice.SimError(f"{folder}: the carry deck printed no vtap_v")
    periods = {word: read_run(folder / f"carry_{word}.txt", point.vdd, static, cycles) for word in pairs}
    return {"periods": periods, "vtap": found["vtap_v"], "f_search": found.get("f_search_ghz")}


def report(found):
    lines = []
    for word, (first, second, toggled) in found["periods"].items():
        lines.append(f"words {word} and {word + 1}: {first * 1e12:.4f} and {second * 1e12:.4f} ps static, {toggled * 1e12:.4f} ps "
                     f"toggled every reference cycle, {found['errors'][word]:+.3f} LSB")
    lines.append(f"carry_error_lsb = {max(abs(error) for error in found['errors'].values()):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "runs" / f"dco_carry-{point.name}")
    started = cpu_seconds()
    try:
        found = run(point, folder, cycles=args.cycles)
        found["errors"], found["lsb"] = carry_errors(found["periods"])
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"regulator and DCO at {point.name}, band 0, vref {found['vtap']:.4f} V for 4.0 GHz at word 64 "
          f"({found['f_search']:.4f} GHz), fine LSB {found['lsb'] * 1e15:.2f} fs of period")
    for line in report(found):
        print(line)
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
