"""Each deck's operating points alone, at every point that a bench runs the deck at, and how ngspice found each one.

Every analysis of a deck is replaced by op and followed by a marker, so that the notes that ngspice prints on the
way (gmin stepping, source stepping, the transient fallback) are read for each operating point. Decks whose control
section steers by measured values are scanned over a grid of their codes instead. Decks that start with uic take no
operating point and are not scanned.

python3 -m bench.opscan [--deck NAME ...] [--point NAME ...] [--out DIR]"""

import argparse
import concurrent.futures
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sim import deck as bench_deck
from sim import parameters, spice, tuning

MARKER = "opscan_op"
FALLBACK = "Note: Transient op started"
# the notes that name how an operating point was found, in the order that ngspice tries the methods
METHODS = (("Dynamic gmin stepping completed", "gmin"), ("True gmin stepping completed", "gmin"),
           ("spice3 gmin stepping completed", "gmin"), ("Source stepping completed", "source"), (FALLBACK, "transient"))
FAILED = ("Transient op failed", "could not be simulated")
ANALYSIS = re.compile(r"^([ \t]*)(tran|run|ac|noise|op|dc)\b[^\n]*$", re.M)

# the points that the benches run at
RAMP_TEMPS = (-40.0, 25.0, 125.0)
RAMP_SUPPLIES = (0.665, 0.735)

# codes of the tuning-deck scan, and the codes near 4.0 GHz at each corner for the decks that run only there
# (the blocks and jitter runs named in doc/logic.md and doc/jitter-budget.md)
GRID_BANDS = (0, 1, 2, 3)
GRID_TAPS = (0, 32, 64, 96, 127)
GRID_WORDS = (0, 64, 127)
NEAR_4GHZ = {"tt": ((0, 45, 57), (1, 70, 46)), "ss": ((0, 109, 37), (0, 111, 78)), "ff": ((0, 7, 56), (2, 35, 56))}
CARRY_WORDS = (47, 63, 64)
DCO_FRACTIONS = (0.54, 0.61, 0.68, 0.75, 0.82)
DCO_WORDS = (0, 1, 15, 16, 64, 127)


def points():
    """{name: Corner} of every point that a bench runs at: the corners, the ramp bench's temperatures at its two
    supplies, and the crossings. A ramp point with the same conditions as a corner takes the corner's name."""
    found = {name: spice.corner(name) for name in ("tt", "ss", "ff")}
    for name in ("tt", "ss", "ff"):
        for vdd in RAMP_SUPPLIES:
            for temp in RAMP_TEMPS:
                point = spice.corner(name, vdd=vdd, temp=temp)
                if not any(same(point, other) for other in found.values()):
                    found[ramp_name(name, vdd, temp)] = point
    return found | dict(bench_deck.CROSSINGS)


def same(first, second):
    return (first.process, first.rfac, first.cfac) == (second.process, second.rfac, second.cfac) and \
        abs(first.vdd - second.vdd) < 1e-9 and abs(first.temp - second.temp) < 1e-9


def ramp_name(corner, vdd, temp):
    return f"{corner}-{vdd:g}v-{temp:g}c"


def ramp_points(held=False):
    """The ramp bench's points: every temperature, or with held its own corner's temperature alone."""
    names = []
    for name in ("tt", "ss", "ff"):
        for vdd in RAMP_SUPPLIES:
            temps = (spice.corner(name).temp,) if held else RAMP_TEMPS
            for temp in temps:
                point = spice.corner(name, vdd=vdd, temp=temp)
                names.append(name if same(point, spice.corner(name)) else ramp_name(name, vdd, temp))
    return tuple(names)


CORNERS = ("tt", "ss", "ff")
CROSSINGS = tuple(bench_deck.CROSSINGS)


def op_only(text):
    """A deck with every analysis of its control section replaced by op, each op followed by a marker that gives its
    count and its line in the deck. dc sweeps stay, with a marker after them."""
    start, end = text.find("\n.control"), text.rfind("\n.endc")
    if start < 0 or end < start:
        raise spice.SimError("the deck has no control section")
    head, control, tail = text[:start], text[start:end], text[end:]

    def line_of(match):
        return head.count("\n") + control.count("\n", 0, match.start()) + 1

    def marker(indent, kind, number):
        return f"{indent}let opscan_count = opscan_count + 1\n{indent}echo {MARKER} $&opscan_count {kind} line {number}"

    def analysis(match):
        kept = match.group(0) if match.group(2) == "dc" else f"{match.group(1)}op"
        return f"{kept}\n" + marker(match.group(1), match.group(2), line_of(match))

    control = ANALYSIS.sub(analysis, control)
    control = control.replace("\n.control\n", "\n.control\nlet opscan_count = 0\n", 1)
    return head + control + tail


def coded(netlist, control, cases):
    """A deck of netlist with its own control section: the setup lines, then for each case its alterparam lines,
    a reset and an op, and the case's marker."""
    lines = [netlist.rstrip(), ".control"] + list(control)
    for label, values in cases:
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        lines += ["reset", "op", f"echo {MARKER} {label}"]
    return "\n".join(lines + ["echo lovat_run_complete", "quit", ".endc", ".end", ""])


def netlist_of(text):
    return text[:text.find("\n.control")]


def start_lines(text):
    """The deck's own power-up line and optran line, which the scan keeps."""
    declared = [match.group(0) for match in spice.POWER_UP.finditer(text)]
    return declared + re.findall(r"^[ \t]*optran\b[^\n]*$", text, re.M)[:1]


def tuning_case(point, band, tap, word):
    upper, lower = tuning.fine_lines(word, point.vdd)
    values = {"p_vtap": tuning.tap_voltage(point.vdd, tap), "p_band0": point.vdd * (band & 1), "p_band1": point.vdd * (band >> 1)}
    for k, level in enumerate(upper):
        values[f"p_ft{k}"] = values[f"p_ft{k}_late"] = level
    for k, level in enumerate(lower):
        values[f"p_fb{k}"] = values[f"p_fb{k}_late"] = level
    return f"b{band}_t{tap}_w{word}", values


# deck writers: each takes the point and its folder, writes its decks there and returns their names
def tune(point, folder):
    tuning.write_params(folder, point, 0, 64, 64, 1e-12, tuning.TUNE_STOP)
    (folder / "reference.spice").write_text("vtap vref 0 {p_vtap}\n")
    shutil.copy(spice.ROOT / "tb" / "regulator.spice", folder / "regulator.spice")
    cases = [tuning_case(point, band, tap, word) for band in GRID_BANDS for tap in GRID_TAPS for word in GRID_WORDS]
    text = (spice.ROOT / "tb" / "loop_tune.sp").read_text()
    (folder / "tune.sp").write_text(coded(netlist_of(text), start_lines(text), cases))
    return ["tune.sp"]


def cut(deck, changes=()):
    def write(point, folder):
        text = spice.edited((spice.ROOT / "tb" / deck).read_text(), changes)
        (folder / deck).write_text(op_only(text))
        return [deck]
    return write


def divider_speed(point, folder):
    text = (spice.ROOT / "tb" / "div_speed.sp").read_text()
    cases = [(f"n{12 + 4 * level}", {"swallow2": level}) for level in (0, 1)]
    (folder / "div_speed.sp").write_text(coded(netlist_of(text), [], cases))
    return ["div_speed.sp"]


def ripple_ac(point, folder):
    names = []
    text = (spice.ROOT / "tb" / "ripple_ac.sp").read_text()
    shutil.copy(spice.ROOT / "tb" / "regulator.spice", folder / "regulator.spice")
    for band, tap, word in NEAR_4GHZ[point.process]:
        where = folder / f"b{band}_t{tap}_w{word}"
        spice.prepare(where, point)
        tuning.write_params(where, point, band, tap, word, 1e-12, tuning.TUNE_STOP)
        (where / "reference.spice").write_text(tuning.ladder_line(tap))
        shutil.copy(spice.ROOT / "tb" / "regulator.spice", where / "regulator.spice")
        for solver in ("klu", "sparse"):
            (where / f"ripple_ac_{solver}.sp").write_text(op_only(spice.edited(text, [(".options sparse", f".options {solver}")])))
            names.append(f"{where.name}/ripple_ac_{solver}.sp")
    return names


def carry(point, folder):
    text = (spice.ROOT / "tb" / "dco_carry.sp").read_text()
    cases = [(f"b{band}_t{tap}_w{word}", {"band": band, "vtap": tuning.tap_voltage(point.vdd, tap), "word_a": word, "word_b": word})
             for band in GRID_BANDS for tap in GRID_TAPS for word in CARRY_WORDS]
    (folder / "dco_carry.sp").write_text(coded(netlist_of(text), start_lines(text), cases))
    return ["dco_carry.sp"]


def dco(point, folder):
    text = (spice.ROOT / "tb" / "dco.sp").read_text()
    cases = [(f"b{band}_v{fraction:g}_w64", {"band": band, "fword": 64, "vreg_set": fraction * point.vdd})
             for band in GRID_BANDS for fraction in DCO_FRACTIONS]
    cases += [(f"b0_v{fraction:g}_w{word}", {"band": 0, "fword": word, "vreg_set": fraction * point.vdd})
              for fraction in DCO_FRACTIONS for word in DCO_WORDS if word != 64]
    (folder / "dco.sp").write_text(coded(netlist_of(text), start_lines(text), cases))
    return ["dco.sp"]


def buffer_dco(point, folder):
    (folder / "clk_dco.spice").write_text("vdco clk_dco 0 0\n")
    (folder / "buffer.params").write_text(".param p_tstop=1n p_tmax=1p\n")
    return cut("buf_dco.sp")(point, folder)


def ring(deck):
    def write(point, folder):
        from model import budget

        names = []
        for band, tap, word in NEAR_4GHZ[point.process]:
            where = folder / f"b{band}_t{tap}_w{word}"
            spice.prepare(where, point)
            vreg = tuning.tap_voltage(point.vdd, tap)
            budget.ring_params(where, point, {"band": band, "tap": tap, "word": word}, vreg)
            (where / "kicks.spice").write_text("* no kicks\n")
            (where / "frozen.params").write_text(".param " + " ".join(
                f"p_hold{k + 1}={(vreg if k % 2 else 0.0) if k < 4 else vreg / 2:.6f}" for k in range(5)) + "\n")
            with open(where / "ring.params", "a") as handle:
                handle.write(".param p_tstop=1n p_tmax=1p\n")
            select = ["sel_tap" if k == tap else "vss" for k in range(128)]
            rows = [" ".join(select[k:k + 16]) for k in range(0, 128, 16)]
            (where / "ladder.spice").write_text("xladder " + "\n+ ".join(rows) + "\n+ bypass vref vdd_ladder vss lovat_ladder\n")
            (where / deck).write_text(op_only((spice.ROOT / "tb" / deck).read_text()))
            names.append(f"{where.name}/{deck}")
        return names
    return write


# deck name: (writer, the points that a bench runs it at)
DECKS = {
    "tune": (tune, CORNERS + ramp_points()),
    "ladder-blocks": (cut("ladder.sp", parameters.LADDER_CUT), CORNERS),
    "ladder-levels": (cut("ladder.sp", parameters.LADDER_LEVELS_CUT), ramp_points()),
    "ladder-release": (cut("ladder.sp", parameters.LADDER_RELEASE_CUT), ramp_points(held=True)),
    "ladder": (cut("ladder.sp"), CORNERS + CROSSINGS),
    "ldo-blocks": (cut("ldo.sp", parameters.LDO_CUT), CORNERS),
    "ldo-step": (cut("ldo.sp", parameters.LDO_STEP_CUT), ramp_points()),
    "ldo": (cut("ldo.sp"), CORNERS + CROSSINGS),
    "div-restart": (cut("div.sp", parameters.DIVIDER_RESTART_CUT), CORNERS + ramp_points(held=True)),
    "div": (cut("div.sp"), CORNERS + CROSSINGS),
    "div-speed": (divider_speed, CORNERS + ramp_points(held=True) + CROSSINGS),
    "ripple-ac": (ripple_ac, CORNERS),
    "carry": (carry, ("tt", "ss")),
    "dco": (dco, CORNERS + CROSSINGS),
    "dco-supply-path": (cut("dco_supply_path.sp"), CORNERS),
    "buf": (cut("buf.sp"), CORNERS + CROSSINGS),
    "buf-dco": (buffer_dco, CORNERS),
    "smoke": (cut("smoke.sp"), CORNERS),
    "delvtrand": (cut("delvtrand.sp"), CORNERS),
    "ring-kicks": (ring("ring_kicks.sp"), CORNERS),
    "ring-frozen": (ring("ring_frozen.sp"), CORNERS),
    "vreg-noise": (ring("vreg_noise.sp"), CORNERS),
}


def read(text):
    """[(label, method)] of a merged log: each marker takes the notes printed since the marker before it."""
    found, seen = [], []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(MARKER + " "):
            if any(note in one for one in seen for note in FAILED):
                method = "failed"
            else:
                method = next((name for note, name in reversed(METHODS) if any(note in one for one in seen)), "direct")
            found.append((stripped[len(MARKER) + 1:], method))
            seen = []
        else:
            seen.append(stripped)
    return found


def verdict(deck, log):
    """What the runner makes of the fallback in a run of the deck: none, a declared power-up, or refused."""
    fallbacks = len(spice.FALLBACK.findall(log))
    if not fallbacks:
        return "no fallback"
    try:
        declared = spice.power_up(deck, "deck")
    except spice.SimError:
        declared = None
    if declared and len(spice.RAMPED.findall(log)) == fallbacks and "Transient op failed" not in log:
        return "accepted as a declared power-up"
    return "refused"


def scan(name, point_name, point, out, minutes):
    writer, _ = DECKS[name]
    folder = spice.prepare(out / name / point_name, point)
    results = []
    for deck in writer(point, folder):
        path = folder / deck
        env = spice.environment(path.parent)
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=path.parent, env=env, stdout=handle,
                                  stderr=subprocess.STDOUT, preexec_fn=spice.cpu_limit(minutes))
        text = log.read_text(errors="replace")
        results.append({"deck": deck, "exit": done.returncode, "ops": read(text), "runner": verdict(path.read_text(), text)})
    return {"deck": name, "point": point_name, "runs": results}


def summary(result):
    ops = [op for run in result["runs"] for op in run["ops"]]
    counts = {method: sum(1 for _, found in ops if found == method) for method in ("direct", "gmin", "source", "transient", "failed")}
    text = ", ".join(f"{method} {count}" for method, count in counts.items() if count)
    odd = [f"{run['deck']}: {label}" for run in result["runs"] for label, found in run["ops"] if found in ("transient", "failed")]
    exits = [f"{run['deck']} exit {run['exit']}" for run in result["runs"] if run["exit"] != 0]
    odd += [f"{run['deck']}: the runner: {run['runner']}" for run in result["runs"] if run["runner"] != "no fallback"]
    return f"{result['deck']} at {result['point']}: {len(ops)} ops ({text or 'none'})" + "".join(
        f"\n  {one}" for one in odd + exits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", action="append", choices=sorted(DECKS))
    parser.add_argument("--point", action="append")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "opscan"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--minutes", type=float, default=20)
    args = parser.parse_args(argv)
    table = points()
    jobs = [(name, where) for name, (_, at) in DECKS.items() if not args.deck or name in args.deck
            for where in dict.fromkeys(at) if not args.point or where in args.point]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(scan, name, where, table[where], out, args.minutes) for name, where in jobs]
        for future in futures:
            result = future.result()
            results.append(result)
            print(summary(result), flush=True)
    (out / "opscan.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
