"""Tables of sign-off figures for the documents, written between a document's two marker lines.

python -m sim.doc_tables wire-load --base LABEL DIR --doubled LABEL DIR [--out doc/wire-load.md]
python -m sim.doc_tables datasheet --run LABEL DIR [--out doc/datasheet.md]

Each DIR holds a sign-off run's report.json and spec/values.csv (or values.csv beside report.json). The rest of the
document is left as it is."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARKERS = {"wire-load": ("<!-- wire-load table: written by python -m sim.doc_tables wire-load, not by hand -->",
                         "<!-- end of wire-load table -->"),
           "datasheet": ("<!-- figures table: written by python -m sim.doc_tables datasheet, not by hand -->",
                         "<!-- end of figures table -->")}
BEGIN, END = MARKERS["wire-load"]
CORNERS = ("tt", "ss", "ff")


class TableError(RuntimeError):
    pass


def rows(config=ROOT / "signoff" / "lovat.toml", about=False):
    """[(name, min, max, unit, stretch)] of the locked limits and the project's own rows, in file order, each with
    its about text last if asked."""
    found = []
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(config.parent.parent / own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    for entry in locked.get("spec", []) + own.get("spec", []):
        found.append((entry["name"], entry.get("min"), entry.get("max"), entry.get("unit", ""), bool(entry.get("stretch")))
                     + ((entry.get("about", ""),) if about else ()))
    if not found:
        raise TableError(f"{config} and its include hold no [[spec]] rows")
    return found


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)


def figures_of(config=ROOT / "signoff" / "lovat.toml"):
    """{row: (bench, figure name, corners or None)} of every row, from its figure and corners keys."""
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(config.parent.parent / own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return {entry["name"]: (*entry["figure"].split(".", 1), entry.get("corners"))
            for entry in locked.get("spec", []) + own.get("spec", [])}


def bench_logs(folder, figures):
    """{(row, corner): value} from each bench's own log (BENCH/CORNER/command.log), for a run whose spec check gave a
    row no value because one of its corners failed. A corner folder of a row with supplies (tt_vdd_0.665) gives the
    place "tt vdd=0.665"."""
    found = {}
    for row, (bench, name, corners) in figures.items():
        for log in sorted(Path(folder).glob(f"{bench}/*/command.log")):
            corner, _, supply = log.parent.name.partition("_vdd_")
            if corners is not None and corner not in corners:
                continue
            where = f"{corner} vdd={supply}" if supply else corner
            values = dict(FIGURE_LINE.findall(log.read_text()))
            if name in values:
                found[(row, where)] = float(values[name])
    return found


def run(folder):
    """({(row, where): value}, {row: (status, text)}) of one sign-off run. Where the run was stopped after its spec
    check it has no report.json, and the statuses are then unknown. A (row, corner) that values.csv lacks is taken from
    the bench's own log if the run kept it."""
    folder = Path(folder)
    report = folder / "report.json"
    values = next((path for path in (folder / "spec" / "values.csv", folder / "values.csv") if path.exists()), None)
    if values is None:
        raise TableError(f"{folder} has no values.csv")
    status = {}
    if report.exists():
        checks = json.loads(report.read_text()).get("checks", {})
        if "spec" not in checks:
            raise TableError(f"{report} has no spec check")
        status = {item["name"]: (item["status"], item.get("text", "")) for item in checks["spec"]["items"]}
    table = {}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                table[(line["row"], line["where"])] = float(line["value"])
            except (KeyError, ValueError):
                raise TableError(f"{values}: unreadable line {line}") from None
    logs = folder / "spec" if (folder / "spec").is_dir() else folder
    for key, value in bench_logs(logs, figures_of()).items():
        table.setdefault(key, value)
    return table, status


def margin(value, low, high):
    """Distance to the nearer bound, positive where the row holds."""
    edges = [value - low] if low is not None else []
    edges += [high - value] if high is not None else []
    return min(edges)


def place_order(where):
    """tt, ss, ff first, each with its supplies in order, then any other place."""
    corner, _, rest = where.partition(" ")
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner, rest)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(low, high, unit, stretch):
    text = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                           f"at most {high:g}" if high is not None else "") if part)
    return text + f" {unit}".rstrip() + (" (stretch)" if stretch else "")


def source(name, about):
    """Where a row's figure comes from, as the datasheet marks it."""
    if name.startswith(("lock_time", "lock_error")):
        return "settling run (TDC on transistors, oscillator and divider behavioural)"
    if name.startswith("transistor_") or name == "power":
        return "transistor loop (ten reference cycles)"
    if name == "logic_power":
        return "logic layout, with the logic bench's activity"
    if name.startswith("logic_"):
        return "logic bench"
    if name.startswith("flow_"):
        return "logic layout"
    if name == "model_match":
        return "model against transistors"
    if name == "ripple":
        return "schematic, shaped by the model"
    if about.endswith("(model)"):
        return "model"
    return "schematic"


def figures(spec_rows, one, label):
    lines = ["| Row | Figure | Limit | tt | ss | ff | From |", "|---|---|---|---|---|---|---|"]
    for name, low, high, unit, stretch, about in spec_rows:
        places = {where: value for (row, where), value in one[0].items() if row == name}
        cells = []
        for corner in CORNERS:
            found = sorted((where, value) for where, value in places.items() if where.split(" ")[0] == corner)
            cells.append(", ".join(f"{number(value)}" + (f" ({where.partition(' ')[2]})" if where.partition(" ")[2] else "")
                                   for where, value in found) or "")
        if not places:
            status = one[1].get(name, (None, ""))[0]
            cells = [f"no figure ({status})" if status else "no figure", "", ""]
        described = about.rsplit(" (", 1)[0] if about.endswith(")") else about
        lines.append(f"| {name} | {described} | {limit_text(low, high, unit, stretch)} | {' | '.join(cells)} | {source(name, about)} |")
    lines.append("")
    lines.append(f"Every figure above is from {label}.")
    return "\n".join(lines)


def table(spec_rows, base, doubled, labels):
    lines = [f"| Row | Where | Limit | {labels[0]} | margin | {labels[1]} | margin | move |", "|---|---|---|---|---|---|---|---|"]
    for name, low, high, unit, stretch in spec_rows:
        limit = limit_text(low, high, unit, stretch)
        places = sorted({where for row, where in base[0] | doubled[0] if row == name}, key=place_order)
        if not places:
            reasons = [run[1].get(name, ("not run", ""))[1] or "no figure" for run in (base, doubled)]
            lines.append(f"| {name} | | {limit} | no figure | | no figure | | {reasons[1]} |")
            continue
        for where in places:
            one, two = base[0].get((name, where)), doubled[0].get((name, where))
            marg_one = margin(one, low, high) if one is not None else None
            marg_two = margin(two, low, high) if two is not None else None
            move = number(two - one) if one is not None and two is not None else "no figure in one run"
            lines.append(f"| {name} | {where} | {limit} | {number(one) or 'no figure'} | {number(marg_one)} | "
                         f"{number(two) or 'no figure'} | {number(marg_two)} | {move} |")
    return "\n".join(lines)


def write(document, text, kind="wire-load"):
    begin, end = MARKERS[kind]
    document = Path(document)
    old = document.read_text() if document.exists() else f"# {kind}\n\n{begin}\n{end}\n"
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise TableError(f"{document} must hold each marker line once, in order")
    head, rest = old.split(begin)
    _, tail = rest.split(end)
    document.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    kinds = parser.add_subparsers(dest="kind", required=True)
    wire = kinds.add_parser("wire-load")
    wire.add_argument("--base", nargs=2, metavar=("LABEL", "DIR"), required=True)
    wire.add_argument("--doubled", nargs=2, metavar=("LABEL", "DIR"), required=True)
    wire.add_argument("--out", default=str(ROOT / "doc" / "wire-load.md"))
    sheet = kinds.add_parser("datasheet")
    sheet.add_argument("--run", nargs=2, metavar=("LABEL", "DIR"), required=True)
    sheet.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        if args.kind == "wire-load":
            text = table(rows(), run(args.base[1]), run(args.doubled[1]), (args.base[0], args.doubled[0]))
        else:
            text = figures(rows(about=True), run(args.run[1]), args.run[0])
        write(args.out, text, args.kind)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote the table into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
