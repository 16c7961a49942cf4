"""The logic's power at tt from its own switching in lock, on the routed netlist."""

import os
import re
import subprocess
from pathlib import Path

from model import params
from model import run as model_run

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PARAMS = ROOT / "tests" / "cases" / "blocks_tt.params"
CELL_FAMILIES = ("AO", "OA", "SIMPLE", "INVBUF")
FD_PERIODS = 4
LOCK_WINDOW_PS = 20
LEAST_ANNOTATED = 0.95
VERILATOR = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
             "-Wno-SPECIFYIGN"]

# Run in OpenROAD on the routed database. The clocks are set to the periods that the window held, because
# OpenSTA takes a clock net's activity from its clock and not from the file, and the SDC gives div_clk its
# fastest period (930 MHz) rather than the 250 MHz of lock at N = 16.
POWER_TCL = """\
read_db $::env(RESULTS)/6_final.odb
foreach f $::env(TYPICAL_LIB_FILES) { read_liberty $f }
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
create_clock -name ref_clk -period $::env(REF_PERIOD_PS) [get_ports ref_clk]
create_clock -name div_clk -period $::env(DIV_PERIOD_PS) [get_ports div_clk]
create_clock -name pclk -period $::env(PCLK_PERIOD_PS) [get_ports pclk]
set_propagated_clock [all_clocks]
read_saif -scope lovat_replay_tb/logic_top $::env(SAIF)
report_activity_annotation
report_power -digits 4
puts "power done"
"""

NET = re.compile(r"^(\s*)\((\S+) \(T0 (\d+)\) \(T1 (\d+)\) \(TZ (\d+)\) \(TX (\d+)\) \(TB (\d+)\) \(TC (\d+)\)\)$")
DURATION = re.compile(r"^\(DURATION (\d+)\)$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$", re.M)
SOURCE = re.compile(r"^saif\s+(\d+)$", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)$", re.M)
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)
GROUP = re.compile(r"^(Sequential|Combinational|Clock)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%$", re.M)


class ActivityError(Exception):
    pass


def figures_of(text, marker):
    """The 'name = number' lines of a run that printed its end marker and no error."""
    errors = [line for line in text.splitlines() if line.startswith("error: ")]
    if errors:
        raise ActivityError(errors[0][len("error: "):])
    if marker not in text:
        raise ActivityError(f"the run stopped before {marker}")
    return {name: float(value) for name, value in model_run.FIGURE.findall(text)}


def window_saif(start, end):
    """SAIF of the window between two runs of one replay, the first stopped at the window's start and the second
    at its end, both dumped from time 0. The counts are differences, so the window's own switching is left."""
    first, last = start.splitlines(), end.splitlines()
    if len(first) != len(last):
        raise ActivityError(f"the two activity files differ in length ({len(first)} and {len(last)} lines)")
    durations = []
    for lines in (first, last):
        found = [int(match.group(1)) for match in map(DURATION.match, lines) if match]
        if len(found) != 1:
            raise ActivityError("an activity file has no single DURATION")
        durations += found
    duration = durations[1] - durations[0]
    if duration <= 0:
        raise ActivityError("the window of the activity files is empty")

    lines, nets = [], 0
    for before, after in zip(first, last):
        if DURATION.match(after):
            lines.append(f"(DURATION {duration})")
            continue
        early, late = NET.match(before), NET.match(after)
        if not late:
            if "(T0" in after:
                raise ActivityError(f"unparsed net line '{after.strip()}'")
            if early or before != after:
                raise ActivityError(f"the activity files differ outside their counts: '{before.strip()}'")
            lines.append(after)
            continue
        if not early or early.group(2) != late.group(2):
            raise ActivityError(f"the activity files name different nets: '{before.strip()}'")
        unknown = [int(late.group(k)) for k in (5, 6, 7)]
        high = int(late.group(4)) - int(early.group(4))
        toggles = int(late.group(8)) - int(early.group(8))
        if any(unknown) or not 0 <= high <= duration or toggles < 0:
            raise ActivityError(f"net {late.group(2)} has counts that no window can hold")
        lines.append(f"{late.group(1)}({late.group(2)} (T0 {duration - high}) (T1 {high}) (TZ 0) (TX 0) (TB 0) "
                     f"(TC {toggles}))")
        nets += 1
    if nets == 0:
        raise ActivityError("the activity files hold no net")
    return "\n".join(lines) + "\n"


def power_figures(text):
    """Power at the typical corner in mW and the pins that the file annotated, from the power script."""
    if not re.search(r"^power done$", text, re.M):
        raise ActivityError("the power script stopped before its end")
    annotated, source, unannotated = ANNOTATED.search(text), SOURCE.search(text), UNANNOTATED.search(text)
    total = TOTAL.search(text)
    if not (annotated and unannotated and total):
        raise ActivityError("the power script gave no annotation count or power table")
    pins = int(annotated.group(1))
    if (int(source.group(1)) if source else 0) != pins:
        raise ActivityError("the annotation count and the file's own count differ")
    every = pins + int(unannotated.group(1))
    groups = dict(GROUP.findall(text))
    if set(groups) != {"Sequential", "Combinational", "Clock"}:
        raise ActivityError("the power table lacks a group")
    try:
        internal, switching, leakage, whole = (float(value) * 1e3 for value in total.groups())
        parts = {f"logic_{name.lower()}_mw": float(value) * 1e3 for name, value in groups.items()}
    except ValueError:
        raise ActivityError("unparsed power figure") from None
    share = pins / every if every else 0.0
    if share < LEAST_ANNOTATED:
        raise ActivityError(f"the activity file annotated {pins} of {every} pins, under {LEAST_ANNOTATED:.0%}")
    return {"logic_power_mw": whole, "logic_internal_mw": internal, "logic_switching_mw": switching,
            "logic_leakage_mw": leakage, **parts, "activity_pins": every, "activity_annotated_pct": 100 * share}


def verilate(top, sources, folder, log, options=()):
    folder.mkdir(parents=True, exist_ok=True)
    command = [*VERILATOR, *options, "--top-module", top, "-Mdir", str(folder), "-o", top, *map(str, sources)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    except FileNotFoundError:
        raise ActivityError("verilator is not on PATH") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "%Error" in line]
        raise ActivityError(f"the {top} build failed: " + ("; ".join(errors[:3]) or f"see {log}"))
    return folder / top


def simulate(binary, arguments, folder, marker):
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    log = folder / f"{Path(binary).name}.log"
    with open(log, "a") as out:
        out.write(done.stdout + done.stderr)
    if done.returncode:
        raise ActivityError(f"{Path(binary).name} exited with {done.returncode}, see {log}")
    return figures_of(done.stdout + done.stderr, marker)


def record(folder):
    """The loop around the RTL, locked at N = 16 from a track start at the tt codes, with the logic's port traffic
    written to a file. Returns the run's figures and the codes."""
    table = params.read(PARAMS)
    (band, tap, fine), _, (mantissa, shift) = model_run.preset_codes(table)
    params.write(folder / "params0.txt", table)
    sources = [path for path in model_run.sources() if path.name != "lovat_model_tb.sv"] + [FLOW / "lovat_record_tb.sv"]
    # C++ without optimisation: the run takes seconds and the build most of the cost
    binary = verilate("lovat_record_tb", sources, folder / "record", folder / "record_build.log",
                      ["-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"])
    arguments = [f"+params0={folder / 'params0.txt'}", f"+band={band}", f"+tap={tap}", f"+fine={fine}",
                 f"+kp_mant={mantissa}", f"+kp_shift={shift}", f"+fd_periods={FD_PERIODS}",
                 f"+traffic={folder / 'traffic.txt'}"]
    figures = simulate(binary, arguments, folder, "lovat_record_complete")
    wanted = {"locked": 1, "lock_falls": 0, "slips": 0, "unpaired": 0, "assertions": 0}
    wrong = [f"{name} = {figures.get(name)}" for name, value in wanted.items() if figures.get(name) != value]
    if wrong:
        raise ActivityError("the loop did not hold lock through the window: " + ", ".join(wrong))
    if figures.get("window_error_ps", float("inf")) > LOCK_WINDOW_PS:
        raise ActivityError(f"the phase error in the window reached {figures.get('window_error_ps')} ps")
    if figures.get("window_fd_windows", 0) < FD_PERIODS - 1 or figures.get("window_gear_cycles") != 0:
        raise ActivityError(f"the window held {figures.get('window_fd_windows')} FD windows and "
                            f"{figures.get('window_gear_cycles')} cycles of a faster gear, so it is not the tracking loop")
    return figures, {"band": band, "tap": tap, "fine": fine, "kp": (mantissa, shift)}


def cell_models(flow_home, folder):
    """The platform's combinational models and physical stubs under the LVT names, and our own flops."""
    models = Path(flow_home) / "platforms" / "asap7" / "verilog" / "stdcell"
    found = [sorted(models.glob(f"asap7sc7p5t_{family}_RVT_TT_*.v")) for family in CELL_FAMILIES]
    if any(len(files) != 1 for files in found) or not (models / "empty.v").is_file():
        raise ActivityError(f"{models} lacks a cell model file")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for source in [files[0] for files in found] + [models / "empty.v"]:
        written.append(folder / source.name.replace("_RVT_", "_LVT_"))
        written[-1].write_text(re.sub(r"_ASAP7_75t_R\b", "_ASAP7_75t_L", source.read_text()))
    return written + [FLOW / "cells.v"]


def replay(folder, netlist, flow_home, recorded):
    """The recorded traffic played into the routed netlist at gate level, twice: to the window's start and to its
    end. Every recorded output must match. Returns the SAIF text of the window."""
    sources = cell_models(flow_home, folder / "cells") + [netlist, FLOW / "lovat_replay_tb.sv"]
    binary = verilate("lovat_replay_tb", sources, folder / "replay", folder / "replay_build.log",
                      ["--trace-saif", "--trace-underscore", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"])
    traffic = f"+traffic={folder / 'traffic.txt'}"
    end = simulate(binary, [traffic, f"+saif={folder / 'end.saif'}"], folder, "lovat_replay_complete")
    start = simulate(binary, [traffic, f"+saif={folder / 'start.saif'}", "+to_window"], folder, "lovat_replay_complete")
    if end.get("outputs_compared", 0) == 0 or end.get("output_mismatches") != 0:
        raise ActivityError(f"the routed netlist's outputs differed from the RTL's {end.get('output_mismatches')} times "
                            f"of {end.get('outputs_compared')}")
    if end.get("window_marks") != 2 or start.get("window_marks") != 1:
        raise ActivityError("the replay did not pass both ends of the window")
    for clock in ("ref", "div", "pclk"):
        name = f"window_{clock}_edges"
        if end.get(name) != recorded.get(name) or not end.get(name):
            raise ActivityError(f"the replay applied {end.get(name)} {clock} edges in the window, the loop "
                                f"{recorded.get(name)}")
    try:
        return window_saif((folder / "start.saif").read_text(), (folder / "end.saif").read_text()), end
    except OSError as error:
        raise ActivityError(f"an activity file can't be read: {error}") from None


def logic_power(work, results, libraries, flow_home, env, openroad):
    """Logic power at tt from the RTL loop's activity in lock, replayed on the routed netlist. Returns the figures
    and a line naming the activity's source."""
    folder = Path(work) / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(results) / "6_final.v"
    if not netlist.is_file():
        raise ActivityError("the flow left no 6_final.v")
    recorded, codes = record(folder)
    saif, replayed = replay(folder, netlist, flow_home, recorded)
    (folder / "window.saif").write_text(saif)

    window_ps = recorded["window_us"] * 1e6
    periods = {f"{name.upper()}_PERIOD_PS": f"{window_ps / recorded[f'window_{name}_edges']:.3f}"
               for name in ("ref", "div", "pclk")}
    text = openroad(folder / "power.tcl", POWER_TCL, dict(env, RESULTS=str(results), SAIF=str(folder / "window.saif"),
                                                          TYPICAL_LIB_FILES=libraries["typical"], **periods))
    figures = power_figures(text)
    figures["activity_window_us"] = recorded["window_us"]
    source = (f"activity: the RTL loop around the block models (tests/cases/blocks_tt.params, band {codes['band']}, "
              f"tap {codes['tap']}, fine word {codes['fine']}, Kp {codes['kp'][0]}x2^{codes['kp'][1]}/16) locked at "
              f"N = 16 after a track start, {int(recorded['window_cycles'])} reference cycles "
              f"({FD_PERIODS} FD periods of {int(recorded['fd_period_cycles'])}, {int(recorded['window_fd_windows'])} FD "
              f"windows, no cycle in a faster gear) from "
              f"{recorded['window_from_us'] - recorded['lock_us']:.2f} us after lock, replayed on the routed netlist "
              f"at gate level with every output equal ({int(replayed['outputs_compared'])} compared); typical "
              f"Liberty, the routed SPEF, div_clk at {float(periods['DIV_PERIOD_PS']) / 1e3:.3f} ns")
    return figures, source
