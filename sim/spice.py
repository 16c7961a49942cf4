"""Corner set-up and ngspice runs for the benches and the loop."""

import contextlib
import contextvars
import heapq
import io
import itertools
import os
import re
import resource
import signal
import subprocess
import tempfile
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lovat.limits.toml"
DONE = "lovat_run_complete"
# The kit cells' extracted wiring holds milliohm-scale RC nodes that never meet the default 1 pA current
# tolerance, so every time point took some twenty Newton iterations. 0.1 nA moved an edge by 0.01 ps.
OPTIONS = "method=trap abstol=1e-10"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
# ngspice 45 prints the first line once gmin and source stepping have failed and it takes the operating point from
# the end of a transient run, the second where that run ramps the supplies (optran's sixth number), and then "Note:
# Transient op finished successfully" or "Error: Transient op failed, ...". The run starts from Newton's last
# iterate, so a short one can end far from any dc solution and still finish successfully.
FALLBACK = re.compile(r"^Note: Transient op started\s*$", re.M)
RAMPED = re.compile(r"^Note: Ramptime enabled\s*$", re.M)
# A deck that powers up from a transient by design says so on a line of its own, with the reason. It must start
# its transient with uic or give its fallback a supply ramp (the sixth number of optran).
POWER_UP = re.compile(r"^\*[ \t]*transient power-up:[ \t]*(.*?)[ \t]*$", re.M | re.I)
UIC = re.compile(r"^[ \t]*\.?tran\b[^\n]*\buic\b", re.M | re.I)
OPTRAN_RAMP = re.compile(r"^[ \t]*optran(?:[ \t]+\S+){5}[ \t]+(\S+)", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimError(RuntimeError):
    """A run that did not give trustworthy figures."""


# A bench that runs its parts side by side sets these in each part's context: the ledger that its runs' CPU time is
# charged to, and the turn that each run waits for under the bench's limit of runs at once. tuning.parallel carries
# both onto its threads.
LEDGER = contextvars.ContextVar("ledger", default=None)
TURN = contextvars.ContextVar("turn", default=contextlib.nullcontext)


class Ledger:
    """CPU seconds and count of the runs charged to it."""

    def __init__(self):
        self.seconds = 0.0
        self.runs = 0
        self._guard = threading.Lock()

    def add(self, seconds):
        with self._guard:
            self.seconds += seconds
            self.runs += 1


def charge(seconds):
    if (ledger := LEDGER.get()) is not None:
        ledger.add(seconds)


class RunLimit:
    """At most count runs at once. Of the runs that wait, the lowest rank goes first, and equal ranks in the order
    that they came."""

    def __init__(self, count):
        if count < 1:
            raise ValueError("a limit of runs at once must allow one run")
        self.free = count
        self.waiting = []
        self._condition = threading.Condition()
        self._tickets = itertools.count()

    @contextlib.contextmanager
    def turn(self, rank):
        with self._condition:
            entry = (rank, next(self._tickets))
            heapq.heappush(self.waiting, entry)
            self._condition.wait_for(lambda: self.free > 0 and self.waiting[0] == entry)
            heapq.heappop(self.waiting)
            self.free -= 1
            # another slot may be free for the next in line
            self._condition.notify_all()
        try:
            yield
        finally:
            with self._condition:
                self.free += 1
                self._condition.notify_all()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rfac: float
    cfac: float


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  float(entry["params"]["rfac"]), float(entry["params"]["cfac"])) for entry in table["corner"]}


def corner(name=None, vdd=None, temp=None):
    """The named corner, or the one that signoff set, with the supply or temperature changed if asked."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        found = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_RFAC"]), float(os.environ["SIGNOFF_CFAC"]))
    else:
        table = corners()
        if (name or "tt") not in table:
            raise SimError(f"no corner {name!r}: the corners are {', '.join(table)}")
        found = table[name or "tt"]
    return Corner(found.name, found.process, found.vdd if vdd is None else vdd, found.temp if temp is None else temp,
                  found.rfac, found.cfac)


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ


def kit_root():
    if "PDK_ROOT" not in os.environ:
        raise SimError("PDK_ROOT is not set, so the ASAP7 models can't be found")
    return Path(os.environ["PDK_ROOT"]) / "asap7"


def _subcircuits(text):
    """{name: (pins, element lines)} of a SPICE netlist, with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.strip() for line in match.group(3).split("\n")]
        found[match.group(1)] = (match.group(2).split(), [line for line in lines if line and not line.startswith("*")])
    return found


def _flatten(name, subcircuits, prefix="", nets=None):
    """Devices, resistors and capacitors of a kit cell with its parasitic subcircuits expanded: (kind, name, nodes, rest)."""
    pins, lines = subcircuits[name]
    nets = nets or {pin: pin for pin in pins}
    node = lambda net: nets.get(net, prefix + net)
    elements = []
    for line in lines:
        words = re.sub(r"\s\$\S+", "", line).split()
        kind = words[0][0].lower()
        if kind == "x":
            inner, inner_nets = words[-1], words[1:-1]
            elements += _flatten(inner, subcircuits, f"{prefix}{words[0]}.",
                                 {pin: node(net) for pin, net in zip(subcircuits[inner][0], inner_nets)})
        elif kind == "m":
            elements.append(("m", prefix + words[0], [node(net) for net in words[1:5]], words[5:]))
        elif kind in "rc":
            elements.append((kind, prefix + words[0], [node(net) for net in words[1:3]], words[3:]))
        else:
            raise SimError(f"{name}: the kit's netlist has an element that the reduction does not know: {line}")
    return elements


def _capacitance_only(name, subcircuits):
    """One kit cell with every parasitic resistor shorted and every capacitor kept, parallel ones summed."""
    pins = subcircuits[name][0]
    elements = _flatten(name, subcircuits)
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for kind, _, nodes, _ in elements:
        if kind != "r":
            continue
        first, second = root(nodes[0]), root(nodes[1])
        if first == second:
            continue
        if first in pins and second in pins:
            raise SimError(f"{name}: resistors join its pins {first} and {second}")
        if second in pins:
            first, second = second, first
        parent[second] = first

    lines = [f".subckt {name} {' '.join(pins)}"]
    capacitors = {}
    for kind, element, nodes, rest in elements:
        if kind == "m":
            sizes = " ".join(word for word in rest if not word.upper().startswith("W="))
            lines.append(f"N{element.replace('.', '_')} {' '.join(root(net) for net in nodes)} {sizes}")
        elif kind == "c":
            ends = tuple(sorted(root(net).lower() for net in nodes))
            if ends[0] != ends[1]:
                value = float(rest[0].lower().removesuffix("f")) * (1e-15 if rest[0].lower().endswith("f") else 1.0)
                capacitors[ends] = capacitors.get(ends, 0.0) + value
    lines += [f"C{index} {first} {second} {value:.6g}" for index, ((first, second), value) in enumerate(sorted(capacitors.items()), 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _reduced_cells():
    """{cell: SPICE text} of the kit's L cells, reduced to their devices and capacitances."""
    subcircuits = _subcircuits((kit_root() / "netlist" / "asap7sc7p5t_28_L.sp").read_text())
    cells = {name: _capacitance_only(name, subcircuits) for name in subcircuits if not name.startswith("PM_")}
    if not cells:
        raise SimError("no cell was read from the kit's SPICE netlist")
    return cells


def _write(target, text):
    scratch = target.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    scratch.write_text(text)
    scratch.replace(target)


def kit_cells(build):
    """The kit's L cells with only the capacitance of their extracted wiring, in one file for the runner and one
    file a cell for signoff's netlist key.

    The kit's extracted netlists double a loop run's cost with their resistors, and its schematics leave the nodes
    inside the flops with no capacitance, where ngspice stopped ('Timestep too small') at a flop whose clock met a
    moving D. Generated into build/kit by this function; nothing of it is committed."""
    source = kit_root() / "netlist" / "asap7sc7p5t_28_L.sp"
    folder = Path(build) / "kit"
    target = folder / "asap7sc7p5t_28_L.c.sp"
    if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        cells = _reduced_cells()
        note = "capacitance-only reduction of the kit's extracted netlist, written by sim/spice.py"
        for name, text in cells.items():
            _write(folder / "cells" / f"{name}.sp", f"* {name}: {note}\n" + text)
        _write(target, f"* kit L cells: {note}\n" + "\n".join(cells.values()))
    return target


def header(point, wire="wire"):
    models = kit_root() / "models" / "ngspice" / f"7nm_{point.process.upper()}.pm"
    return "\n".join([f"* {point.name}", f".include {models}", f".option {OPTIONS}", f".temp {point.temp}", f".param vdd={point.vdd}",
                      f".param rfac={point.rfac} cfac={point.cfac}", f'.include "{ROOT / "ip" / (wire + ".spice")}"', ""])


def signoff_wire():
    """The wire-load include that signoff's header names (ip/wire.spice or, under -D wireload=wire_double,
    ip/wire_double.spice), so that a run away from signoff's corner keeps the same loads."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.findall(r'^\.include\s+"?\S*/ip/(wire\w*)\.spice"?\s*$', text, re.M)
    if len(found) != 1:
        raise SimError(f"signoff's header {os.environ['SIGNOFF_HEADER']} names {len(found)} wire-load includes, not one")
    return found[0]


def prepare(folder, point, wire="wire"):
    """Write header.spice and cells.spice into the run folder. Under signoff they point at its own files; a run at
    other conditions than signoff's corner (the ramp's temperatures) gets its own header with signoff's wire loads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if under_signoff() and point.name == os.environ.get("SIGNOFF_CORNER") and _same_conditions(point):
        (folder / "header.spice").write_text(f'.include "{os.environ["SIGNOFF_HEADER"]}"\n')
        (folder / "cells.spice").write_text(f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')
    elif under_signoff():
        (folder / "header.spice").write_text(header(point, signoff_wire()))
        (folder / "cells.spice").write_text(f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n')
    else:
        (folder / "header.spice").write_text(header(point, wire))
        cells = [f'.include "{path}"' for path in sorted((ROOT / "ip").glob("*.sp"))]
        cells.append(f'.include "{kit_cells(ROOT / "build")}"')
        (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    return folder


def _same_conditions(point):
    return abs(point.vdd - float(os.environ["SIGNOFF_VDD"])) < 1e-9 and abs(point.temp - float(os.environ["SIGNOFF_TEMP"])) < 1e-9


def environment(folder):
    """ngspice reads the start-up file that signoff made, or one written here with the same lines."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                 f"osdi {kit_root() / 'models' / 'osdi' / 'bsimcmg.osdi'}"]
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def cpu_limit(minutes):
    """A child's limit on its own CPU time. A wall-clock time-out failed runs on a loaded machine (a tuning deck took
    over 20 minutes of wall time with the machine shared three times over), and CPU time does not grow with the load."""
    seconds = int(minutes * 60)
    return lambda: resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))


def run(deck, folder, minutes=30, may_fail=()):
    """Run a deck in its folder and return the log, with ngspice held to minutes of CPU time. Any ngspice error, a
    failed measure, a missing end, the CPU limit or an operating point from the transient fallback (unless the deck
    powers up from a transient by design) fails."""
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    try:
        source = (folder / deck.name).read_text()
    except OSError as error:
        raise SimError(f"{deck.name}: the deck can't be read in {folder} ({error.strerror})") from None
    power_up(source, deck.name)
    env = environment(folder)
    with TURN.get()():
        returncode, text = _waited(["stdbuf", "-oL", "ngspice", "-b", deck.name], folder, env, minutes)
    log.write_text(text)
    if returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise SimError(f"{deck.name}: ngspice used over {minutes} CPU-minutes and was stopped; see {log}")
    check(text, deck.name, may_fail, source)
    if returncode != 0:
        raise SimError(f"{deck.name}: ngspice exited with {returncode}; see {log}")
    return text


def _waited(command, folder, env, minutes):
    """Exit code and output (stdout, then stderr, as text) of a child run to its end under its CPU limit.

    os.wait4 reaps the child, so that its own rusage is charged to the context's ledger. The output goes through
    files, because a pipe's reader would have to reap the child itself."""
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        child = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=err, preexec_fn=cpu_limit(minutes))
        try:
            _, status, usage = os.wait4(child.pid, 0)
        except BaseException:
            child.kill()
            child.wait()
            raise
        child.returncode = os.waitstatus_to_exitcode(status)
        charge(usage.ru_utime + usage.ru_stime)
        return child.returncode, _text(out) + _text(err)


def _text(handle):
    """A file's bytes as subprocess's text mode reads them: the locale's encoding and universal newlines."""
    handle.seek(0)
    reader = io.TextIOWrapper(handle)
    try:
        return reader.read()
    finally:
        reader.detach()


def power_up(deck, name):
    """The reason that a deck gives for powering up from a transient by design, or None if it gives none."""
    reasons = POWER_UP.findall(deck)
    if not reasons:
        return None
    if len(reasons) > 1 or not reasons[0]:
        raise SimError(f"{name}: a deck declares its transient power-up once, with its reason")
    ramps = [ramp for ramp in OPTRAN_RAMP.findall(deck) if not re.fullmatch(r"0*\.?0*[a-z]*", ramp, re.I)]
    if not UIC.search(deck) and not ramps:
        raise SimError(f"{name}: the deck declares a transient power-up but starts with no uic and gives its "
                       "fallback no supply ramp")
    return reasons[0]


def check(text, name, may_fail=(), deck=None):
    """Fail a log with an ngspice error, a failed measure, no end, or an operating point from the transient fallback
    in a deck (its text) that does not power up from a transient by design."""
    if fallbacks := len(FALLBACK.findall(text)):
        if power_up(deck or "", name) is None:
            raise SimError(f"{name}: ngspice found no dc operating point (gmin and source stepping failed) and took the "
                           "end of a transient run for one; the deck needs a dc solution, or a '* transient power-up: "
                           "REASON' line if it powers up from a transient by design")
        if len(RAMPED.findall(text)) != fallbacks:
            raise SimError(f"{name}: ngspice took an operating point from a transient run that did not ramp the supplies, "
                           "which is no power-up")
    if match := ERROR.search(text):
        raise SimError(f"{name}: ngspice printed '{match.group(0).strip()}'")
    failed = [first or second for first, second in FAILED_MEASURE.findall(text)]
    if failed := [one for one in failed if one.lower() not in may_fail]:
        raise SimError(f"{name}: the measure {failed[0]} failed")
    if DONE not in text:
        raise SimError(f"{name}: the run never reached its end ({DONE} is missing)")


def edited(text, changes):
    """A deck's text with each change made exactly once: (old, new) replaces a piece of text, and
    ((first, last), new) replaces everything from first up to, but not including, last.

    A piece that is missing or appears more than once fails, so that a shortened run never drifts silently
    from the bench deck that it is cut from."""
    for old, new in changes:
        if isinstance(old, tuple):
            first, last = old
            if text.count(first) != 1:
                raise SimError(f"the deck holds '{first}' {text.count(first)} times, not once")
            start = text.index(first)
            end = text.find(last, start)
            if end < 0:
                raise SimError(f"the deck has no '{last}' after '{first}'")
            text = text[:start] + new + text[end:]
        else:
            if text.count(old) != 1:
                raise SimError(f"the deck holds '{old}' {text.count(old)} times, not once")
            text = text.replace(old, new)
    return text


def values(text):
    """Every 'name = number' line of a log, the last one of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


if __name__ == "__main__":
    print(f"wrote {kit_cells(ROOT / 'build')}")
