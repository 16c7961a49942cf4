"""lovat_top through the stock OpenROAD flow on ASAP7, then timing at both corners and the logic's power at tt.
python -m flow.run"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from flow import activity

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
STAGES = ("grt", "finish")

# Run in OpenROAD on the synthesised netlist, before anything is placed
CHECK_TCL = """\
read_db $::env(RESULTS)/1_synth.odb
define_corners slow fast
foreach f $::env(SLOW_LIB_FILES) { read_liberty -corner slow $f }
foreach f $::env(FAST_LIB_FILES) { read_liberty -corner fast $f }
read_sdc $::env(RESULTS)/1_synth.sdc
foreach clock [all_clocks] {
  set ports 0
  foreach source [get_property $clock sources] {
    if {[$source is_top_level_port]} { incr ports }
  }
  puts "clock [get_name $clock] ports $ports"
}
check_setup -unconstrained_endpoints
puts "check done"
"""

# Run in OpenROAD on the last layout. Slacks come back in seconds, with propagated clocks, one scene at a time.
REPORT_TCL = """\
read_db $::env(RESULTS)/{odb}
define_corners slow fast
foreach f $::env(SLOW_LIB_FILES) {{ read_liberty -corner slow $f }}
foreach f $::env(FAST_LIB_FILES) {{ read_liberty -corner fast $f }}
read_sdc $::env(RESULTS)/{sdc}
{parasitics}
set_propagated_clock [all_clocks]
foreach scene {{slow fast}} {{
  foreach check {{max min}} {{
    puts "slack $scene $check [sta::worst_slack_scene [sta::find_scene $scene] $check]"
  }}
}}
set count 0
foreach inst [[ord::get_db_block] getInsts] {{
  if {{![regexp {{^(FILLER|TAPCELL|DECAP)}} [[$inst getMaster] getName]]}} {{ incr count }}
}}
puts "cells $count"
report_design_area
foreach scene {{slow fast}} {{
  puts "power $scene"
  report_power -scene $scene
}}
check_setup -unconstrained_endpoints
puts "report done"
"""

# Run in KLayout: the routing layers of the routed GDS in the platform's colours
PNG_SCRIPT = """\
shown = ("M2 drawing", "M3 drawing", "M4 drawing", "M5 drawing", "M6 drawing", "M7 drawing")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("text-visible", "false")
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = node.name.endswith(shown)
    layer.next()
view.zoom_fit()
view.save_image(png, 800, 800)
"""

SLACK = re.compile(r"^slack (slow|fast) (max|min) (\S+)$", re.M)
CELLS = re.compile(r"^cells (\d+)$", re.M)
AREA = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization", re.M)
POWER = re.compile(r"^power (slow|fast)$.*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", re.M | re.S)
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
CLOCK = re.compile(r"^clock (\S+) ports (\d+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.M)
STAGE_CPU = re.compile(r"CPU time: user ([\d.]+) sys ([\d.]+)")
# stage logs by the prefix of their name
STAGE_GROUPS = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock tree", "4_"),
                ("global routing", "5_1_"), ("detailed routing", "5_2_"), ("fill and final report", ("5_3_", "6_")))


class FlowError(Exception):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def slacks(text):
    """Worst setup and hold slack over both corners in ns, and each corner's, from the report script's lines."""
    found = {}
    for corner, check, value in SLACK.findall(text):
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack '{value}' at {corner} {check}") from None
        # OpenSTA answers a huge number when nothing is timed
        if abs(seconds) > 1e-6:
            raise FlowError(f"no path timed at {corner} {check}")
        found[(corner, check)] = seconds * 1e9
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("max", "min") if (corner, check) not in found]
    if missing:
        raise FlowError("no slack reported for " + ", ".join(missing))
    figures = {f"{check}_slack_{corner}_ns": found[(corner, key)]
               for corner in CORNERS for check, key in (("setup", "max"), ("hold", "min"))}
    figures["setup_slack_ns"] = min(found[(corner, "max")] for corner in CORNERS)
    figures["hold_slack_ns"] = min(found[(corner, "min")] for corner in CORNERS)
    return figures


def design_figures(text):
    """Cell count, area, utilisation, vectorless power at each corner and unconstrained endpoints from the report
    script."""
    if not re.search(r"^report done$", text, re.M):
        raise FlowError("the report script stopped before its end")
    cells = CELLS.search(text)
    area = AREA.search(text)
    power = dict(POWER.findall(text))
    if not (cells and area and set(power) == set(CORNERS)):
        raise FlowError("the report script gave no cell count, area or power at both corners")
    unconstrained = UNCONSTRAINED.search(text)
    figures = {"cells": int(cells.group(1)), "area_um2": float(area.group(1)), "utilization_pct": float(area.group(2))}
    try:
        figures.update({f"vectorless_power_{corner}_mw": float(power[corner]) * 1e3 for corner in CORNERS})
    except ValueError:
        raise FlowError("unparsed power figure") from None
    figures["unconstrained_endpoints"] = int(unconstrained.group(1)) if unconstrained else 0
    return figures


def constraint_figures(text):
    """Unconstrained endpoints and the clocks on no port, from the check on the synthesised netlist."""
    if not re.search(r"^check done$", text, re.M):
        raise FlowError("the constraint check stopped before its end")
    clocks = {}
    for line in text.splitlines():
        if line.startswith("clock "):
            found = CLOCK.match(line)
            if not found:
                raise FlowError(f"unparsed clock line '{line}'")
            clocks[found.group(1)] = int(found.group(2))
    if not clocks:
        raise FlowError("the SDC creates no clock")
    unconstrained = UNCONSTRAINED.search(text)
    portless = sorted(name for name, ports in clocks.items() if ports == 0)
    figures = {"unconstrained_endpoints": int(unconstrained.group(1)) if unconstrained else 0,
               "clocks_without_port": len(portless)}
    return figures, portless


def route_violations(report):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    if not report.is_file():
        raise FlowError(f"no detailed-route report at {report}")
    text = report.read_text()
    count = len(VIOLATION.findall(text))
    if text.strip() and count == 0:
        raise FlowError(f"unparsed detailed-route report {report}")
    return count


def global_route_overflow(log):
    """Overflow left by the global router, from its log."""
    if not log.is_file():
        raise FlowError(f"no global-route log at {log}")
    totals = re.findall(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$", log.read_text(), re.M)
    if not totals:
        raise FlowError(f"no congestion report in {log}")
    return int(totals[-1])


def stage_seconds(logs):
    """CPU seconds of each group of the flow's stage logs, from the line that each stage ends with."""
    found = {}
    for log in sorted(Path(logs).glob("*.log")):
        times = STAGE_CPU.findall(log.read_text(errors="replace"))
        group = next((name for name, prefix in STAGE_GROUPS if log.name.startswith(prefix)), None)
        if group and times:
            user, system = times[-1]
            found[group] = found.get(group, 0.0) + float(user) + float(system)
    return found


def environment(work):
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    env["WORK_HOME"] = str(work)
    return env


def make(flow_home, work, target, env, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", target]
    with open(log, "a") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        raise FlowError(f"make {target} failed with code {done.returncode}, see {log}")


def printed_variable(text, name):
    """A variable's value from the flow's print-NAME target."""
    found = re.search(rf"^{name}: (\S.*)$", text, re.M)
    if not found:
        raise FlowError(f"the flow gave no {name}")
    return found.group(1).strip()


def library_files(flow_home, work, env):
    """The slow, fast and typical Liberty lists as the flow expands them."""
    files = {}
    for corner, variable in (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"),
                             ("typical", "TC_NLDM_LIB_FILES")):
        done = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                               f"print-{variable}"], capture_output=True, text=True, env=env)
        if done.returncode:
            raise FlowError(f"make print-{variable} failed with code {done.returncode}")
        files[corner] = printed_variable(done.stdout, variable)
    return files


def openroad(script, text, libraries, env, log):
    """Run a script in OpenROAD on the run folder's results, with both Liberty lists, and return its output."""
    script.write_text(text)
    env = dict(env, SLOW_LIB_FILES=libraries["slow"], FAST_LIB_FILES=libraries["fast"])
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)],
                          capture_output=True, text=True, env=env)
    with open(log, "a") as out:
        out.write(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"{script.name} failed with code {done.returncode}, see {log}")
    return done.stdout + done.stderr


def results_folder(work):
    return work / "results" / "asap7" / "lovat" / "base"


def check(work, libraries, env, log):
    results = results_folder(work)
    for name in ("1_synth.odb", "1_synth.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"synthesis left no {name}")
    text = openroad(work / "check.tcl", CHECK_TCL, libraries, dict(env, RESULTS=str(results)), log)
    return constraint_figures(text)


def report(work, stage, libraries, env, log):
    results = results_folder(work)
    if stage == "finish":
        odb, sdc, parasitics = "6_final.odb", "6_final.sdc", "read_spef $::env(RESULTS)/6_final.spef"
    else:
        odb, sdc = "5_1_grt.odb", "5_1_grt.sdc"
        parasitics = "source $::env(FLOW_HOME)/platforms/asap7/setRC.tcl\nestimate_parasitics -global_routing"
    for name in (odb, sdc):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    text = REPORT_TCL.format(odb=odb, sdc=sdc, parasitics=parasitics)
    return openroad(work / "report.tcl", text, libraries, dict(env, RESULTS=str(results)), log)


def render(work, png, log):
    gds = results_folder(work) / "6_final.gds"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not gds.is_file():
        raise FlowError("the flow left no 6_final.gds")
    Path(png).unlink(missing_ok=True)
    script = work / "png.py"
    script.write_text(PNG_SCRIPT)
    command = ["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"layers={layers}", "-rd", f"png={Path(png).resolve()}",
               "-r", str(script)]
    with open(log, "a") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode or not Path(png).is_file():
        raise FlowError(f"klayout wrote no {png}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/flow", help="run folder, emptied first")
    parser.add_argument("--report", action="store_true",
                        help="time a run folder that the flow has finished, and run nothing else")
    parser.add_argument("--png", help="also write a picture of the routed layout here")
    parser.add_argument("--to", choices=STAGES, default="finish",
                        help="last stage: grt (global routing, estimated wires) or finish (routed and extracted)")
    args = parser.parse_args(argv)
    if args.png and args.to != "finish":
        parser.error("--png needs the routed layout (--to finish)")

    started = cpu_seconds()
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
        for tool in ("make", "yosys", "openroad"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")

        work = Path(args.out).resolve()
        log = work / "flow.log"
        env = environment(work)
        if not args.report:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            make(flow_home, work, "synth", env, log)
        elif not work.is_dir():
            raise FlowError(f"no run folder at {work}")
        libraries = library_files(flow_home, work, env)

        # A clock lost from the SDC only takes paths away, and slack can't show that. Stop before placement, and
        # leave the slack and routing rows without a figure.
        constraints, portless = check(work, libraries, env, log)
        if constraints["unconstrained_endpoints"] or constraints["clocks_without_port"]:
            for name, value in constraints.items():
                print(f"{name} = {value}")
            print("flow stopped after synthesis on its constraints (clocks on no port: "
                  f"{' '.join(portless) or 'none'}), so no slack, routing or power figure is given")
            print(f"cpu_s = {cpu_seconds() - started:.1f}")
            return 0

        if not args.report:
            make(flow_home, work, args.to, env, log)
        if args.to == "grt":
            print("detailed routing: not run, the flow stops after global routing")
        print("lvs: not run, because the flow's make lvs fails as installed")

        text = report(work, args.to, libraries, env, log)
        figures = {"clocks_without_port": constraints["clocks_without_port"]}
        figures.update(slacks(text))
        figures.update(design_figures(text))
        logs = work / "logs" / "asap7" / "lovat" / "base"
        reports = work / "reports" / "asap7" / "lovat" / "base"
        figures["global_route_overflow"] = global_route_overflow(logs / "5_1_grt.log")
        stages = stage_seconds(logs)
        source = None
        if args.to == "finish":
            figures["route_violations"] = route_violations(reports / "5_route_drc.rpt")
            before = cpu_seconds()
            power, source = activity.logic_power(
                work, results_folder(work), libraries, flow_home, env,
                lambda script, text, extra: openroad(script, text, libraries, extra, log))
            figures.update(power)
            stages["logic power"] = cpu_seconds() - before
        if args.png:
            render(work, args.png, log)
    except (FlowError, activity.ActivityError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds() - started:.1f}")
        return 1

    if source:
        print(source)
    print("CPU seconds by stage: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in stages.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
