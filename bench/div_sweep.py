"""The divider speed bench on an even ladder of frequencies at a corner or crossing, every trial judged:
python3 -m bench.div_sweep --crossing fast-hot --stop 9.8 --step 1.8 --divisors 16."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

from sim import deck, spice

TRIAL = re.compile(r"^trial (\S+) GHz N (\S+) rises (\S+) counts (\S+) (\S+) (\S+) pass (\S+)[ \t]*$", re.M)
DIVISORS = (12, 16)
# Each trial counts the last two of three divided periods, as the blocks bench's cut does, each within 0.05 clock of
# N. A wrong count in the swallow path's band repeats every divided period.
COUNTED = 2
TOLERANCE = 0.05


def ladder(start, stop, step_pct):
    """Frequencies from start, each step_pct above the last, up to the first at or above stop."""
    if not 0 < start < stop or step_pct <= 0:
        raise spice.SimError(f"no ladder from {start:g} to {stop:g} in steps of {step_pct:g}%")
    ratio = 1 + step_pct / 100
    count = math.ceil(math.log(stop / start) / math.log(ratio) - 1e-9) + 1
    return [start * ratio**index for index in range(count)]


def sweep_cut(start, ratio, steps, divisors=DIVISORS):
    """tb/div_speed.sp on steps frequencies from start, each ratio times the last, with no search for the limit."""
    if divisors not in (DIVISORS, (16,)):
        raise spice.SimError(f"the divider bench runs N = 12 and 16, or 16 alone, not {divisors}")
    changes = [("let frequency = 4e9", f"let frequency = {start:.9e}"),
               ("let tstop = 5.5*n*period + 2*period", "let tstop = 3.5*n*period + 2*period"),
               ("    if rises < 5\n", f"    if rises < {COUNTED + 1}\n"), ("      while k < 3\n", f"      while k < {COUNTED}\n"),
               ("        let first = rises - 3 + k", f"        let first = rises - {COUNTED} + k"),
               (("  if good = 1\n", "end\n\nlet fmax_ghz"),
                f"  let frequency = frequency*{ratio:.9f}\n  let rising = rising + 1\n  if rising >= {steps}\n"
                "    let halvings = 4\n  end\n"),
               (("let fmax_ghz = ", "echo lovat_run_complete"), "")]
    if divisors == (16,):
        changes.append(("  let which = 0\n  while which < 2", "  let which = 1\n  while which < 2"))
    return changes


def trials(text, divisors=DIVISORS):
    """Each frequency of a log with the verdict for every N, judged again from the printed counts. The bench's pass
    flag covers the N so far at that frequency, so it must agree with the verdicts, or the log is refused."""
    found = {}
    if len(re.findall(r"^trial ", text, re.M)) != len(TRIAL.findall(text)):
        raise spice.SimError("a trial line of the divider bench does not parse")
    for ghz, n, rises, *rest in TRIAL.findall(text):
        try:
            ghz, n, rises, flag = float(ghz), float(n), float(rises), float(rest[-1])
            counts = [float(one) for one in rest[:COUNTED]]
        except ValueError:
            raise spice.SimError(f"a trial line of the divider bench does not parse: {ghz} GHz N {n}") from None
        if n not in divisors:
            raise spice.SimError(f"the divider bench tried N = {n:g}, not one of {divisors}")
        # Below COUNTED + 1 edges the bench counts nothing and its printed counts are those of an earlier trial.
        enough = rises >= COUNTED + 1
        right = enough and all(abs(count - n) <= TOLERANCE for count in counts)
        entry = found.setdefault(round(ghz, 6), {})
        if int(n) in entry:
            raise spice.SimError(f"the divider bench tried N = {n:g} twice at {ghz:g} GHz")
        entry[int(n)] = {"right": right, "counts": counts if enough else [], "rises": rises}
        if flag not in (0, 1) or bool(flag) != all(one["right"] for one in entry.values()):
            raise spice.SimError(f"the divider bench's pass flag at {ghz:g} GHz, N = {n:g} disagrees with its counts")
    for ghz, entry in found.items():
        if tuple(sorted(entry)) != divisors:
            raise spice.SimError(f"the divider bench tried N = {sorted(entry)} at {ghz:g} GHz, not {divisors}")
    return found


def bands(results, n):
    """Runs of neighbouring failing frequencies at N, as (lowest, highest) in GHz."""
    found, current = [], None
    for ghz in sorted(results):
        if not results[ghz][n]["right"]:
            current = (current[0], ghz) if current else (ghz, ghz)
        elif current:
            found.append(current)
            current = None
    if current:
        found.append(current)
    return found


def summary(results, planned, step_pct, divisors=DIVISORS):
    """The figures of a sweep. Every planned frequency must have been tried, and nothing else."""
    tried = sorted(results)
    wanted = sorted(round(one / 1e9, 6) for one in planned)
    if len(tried) != len(wanted) or any(abs(a - b) > 1e-4 * b for a, b in zip(tried, wanted)):
        raise spice.SimError(f"the divider bench tried {len(tried)} frequencies, not the {len(wanted)} planned")
    figures = {"checked_from_ghz": tried[0], "checked_to_ghz": tried[-1], "step_pct": step_pct, "frequencies": len(tried)}
    for n in divisors:
        failing = [ghz for ghz in tried if not results[ghz][n]["right"]]
        figures[f"failing_n{n}"] = len(failing)
        if failing:
            figures[f"lowest_failing_ghz_n{n}"] = failing[0]
            below = [ghz for ghz in tried if ghz < failing[0]]
            figures[f"highest_right_below_ghz_n{n}"] = below[-1] if below else 0.0
    return figures


def run(point, folder, start, stop, step_pct, divisors=DIVISORS, jobs=2, minutes=30):
    """The sweep in jobs decks that run side by side, each taking every jobs-th frequency of the ladder."""
    planned = ladder(start, stop, step_pct)
    ratio = 1 + step_pct / 100
    source = (spice.ROOT / "tb" / "div_speed.sp").read_text()
    parts = []
    for part in range(min(jobs, len(planned))):
        mine = planned[part::jobs]
        where = spice.prepare(Path(folder) / f"part{part}", point)
        (where / "div_speed.sp").write_text(spice.edited(source, sweep_cut(mine[0], ratio**jobs, len(mine), divisors)))
        parts.append(where)
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        logs = list(pool.map(lambda where: spice.run(where / "div_speed.sp", where, minutes), parts))
    results = {}
    for text in logs:
        for ghz, entry in trials(text, divisors).items():
            if ghz in results:
                raise spice.SimError(f"two parts of the sweep both tried {ghz:g} GHz")
            results[ghz] = entry
    return results, summary(results, planned, step_pct, divisors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--crossing", default=None, help=", ".join(deck.CROSSINGS))
    parser.add_argument("--start", type=float, default=4.0, help="GHz")
    parser.add_argument("--stop", type=float, required=True, help="GHz, reached or passed by the last step")
    parser.add_argument("--step", type=float, required=True, help="% a step")
    parser.add_argument("--divisors", type=int, nargs="+", default=list(DIVISORS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=None)
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args(argv)

    started = deck.cpu_seconds()
    try:
        point = deck.conditions(args.corner, args.crossing)
        folder = Path(args.out or spice.ROOT / "build" / "runs" / f"div-sweep-{point.name}")
        print(f"# tb/div_speed.sp at {point.process}, {point.vdd:g} V, {point.temp:g} C, rfac {point.rfac:g}, "
              f"cfac {point.cfac:g}, {args.start:g} to {args.stop:g} GHz in {args.step:g}% steps")
        results, figures = run(point, folder, args.start * 1e9, args.stop * 1e9, args.step, tuple(sorted(set(args.divisors))),
                               args.jobs, args.minutes)
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {deck.cpu_seconds() - started:.1f}")
        return 1
    for ghz in sorted(results):
        verdicts = "  ".join(f"N {n} {'right' if results[ghz][n]['right'] else 'WRONG'} "
                             f"{' '.join(f'{count:.2f}' for count in results[ghz][n]['counts']) or 'too few edges'}"
                             for n in sorted(results[ghz]))
        print(f"# {ghz:.4f} GHz  {verdicts}")
    for n in sorted(set(args.divisors)):
        for low, high in bands(results, n):
            print(f"# N = {n} counts wrong from {low:.4f} to {high:.4f} GHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {deck.cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
