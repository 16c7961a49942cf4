"""Tuning curves from a blocks bench record: python3 -m sim.tuning_plot build/blocks/tt/blocks.json doc/tuning_tt.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    record = json.loads(Path(argv[0]).read_text())
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band in range(4):
        points = sorted((one["tap"], one["f"]) for one in record["points"] if one["band"] == band and one["word"] == 64)
        if len(points) < 2:
            print(f"error: the record has {len(points)} points of band {band} at fine word 64", file=sys.stderr)
            return 1
        axes.plot([tap for tap, _ in points], [f / 1e9 for _, f in points], marker="o", markersize=3, label=f"band {band}")
    for level in (3.0, 4.0):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("ladder tap")
    axes.set_ylabel("DCO frequency (GHz)")
    axes.set_title(f"Regulator and DCO on transistors at {record['corner']}, fine word 64", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, f"made by sim/tuning_plot.py from {argv[0]}", fontsize=5, ha="right")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
