"""Lock transient plot from a loop bench's record, its settling run's folder, or the whole transistor run's record:
python3 -m bench.plot build/loop/tt/loop.json doc/lock_tt.png, python3 -m bench.plot build/loop/tt/settle doc/lock_tt.png tt,
or python3 -m bench.plot build/loop/full-tt/full.json doc/lock_full_tt.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    source = Path(argv[0]) if argv else None
    if not source or len(argv) != (3 if source.is_dir() else 2):
        print(__doc__, file=sys.stderr)
        return 2
    if source.is_dir():
        from sim import edges, spice

        from . import loop

        times, (ref, div, word) = edges.read_table(source / "edges.txt", 3)
        found = loop.figures(times, ref, div, word, spice.corner(argv[2]).vdd)
        record = {"corner": argv[2], "settling": {"edges_ns": list(found["edges"] * 1e9), "errors_ps": list(found["errors"] * 1e12)}}
    else:
        record = json.loads(source.read_text())
    title = (f"Settling run at {record.get('corner')}: behavioural oscillator and divider, TDC on transistors,"
             " logic co-simulated")
    if "settling" not in record:
        # make full-loop's record: edges and errors in seconds, at tt
        record = {"corner": "tt", "settling": {"edges_ns": [t * 1e9 for t in record["edges"]],
                                               "errors_ps": [e * 1e12 for e in record["errors"]]}}
        title = "Whole loop on transistors at tt, logic co-simulated, from a 60 ps phase error"
    settling = record["settling"]
    times = [t - settling["edges_ns"][0] for t in settling["edges_ns"]]

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(times, settling["errors_ps"], marker=".", linewidth=1)
    for level in (20, -20):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(160, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("phase error at the TDC pins (ps)")
    axes.set_title(title, fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, "made by bench/plot.py from the loop bench's record", fontsize=6, ha="right")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
