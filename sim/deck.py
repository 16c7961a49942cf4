"""Run one bench deck of tb/ at a corner: python3 -m sim.deck tb/dco.sp --corner tt [--out DIR]."""

import argparse
import shutil
import sys
from pathlib import Path

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire", default="wire", choices=["wire", "wire_double"])
    parser.add_argument("--out", default=None)
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args(argv)

    point = spice.corner(args.corner, args.vdd, args.temp)
    deck = Path(args.deck)
    folder = Path(args.out or spice.ROOT / "build" / "runs" / f"{deck.stem}-{point.name}")
    spice.prepare(folder, point, args.wire)
    shutil.copy(deck, folder / deck.name)
    try:
        text = spice.run(folder / deck.name, folder, args.minutes)
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in spice.values(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
