"""Block figures at one corner: the regulator and DCO's range and the overlap of adjacent coarse codes.

Each point is a transistor run of the LDO and the DCO (tb/loop_tune.sp) with vref at the tap's dc level.
python3 -m sim.blocks [--corner tt]"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import edges, spice
from .tuning import cpu_seconds, parallel, tune_point

LOW, HIGH = 3.0e9, 4.0e9


def overlap(low_word, high_word, next_low_word, next_high_word):
    """Overlap of coarse code k and k+1 as a share of code k's fine range.

    Each argument is a frequency: code k at the fine word's top (slowest) and bottom (fastest), then code k+1 the same."""
    fine_range = high_word - low_word
    if fine_range <= 0 or next_high_word - next_low_word <= 0:
        raise spice.SimError("the fine word does not lower the frequency across its range")
    return (high_word - next_low_word) / fine_range


def tap_for(target, tap_low, f_low, tap_high, f_high):
    if not f_low < f_high:
        raise spice.SimError("a higher tap did not raise the frequency")
    tap = tap_low + (target - f_low) * (tap_high - tap_low) / (f_high - f_low)
    return int(np.clip(round(tap), 0, 126))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or (os.environ["SIGNOFF_DIR"] if spice.under_signoff() else spice.ROOT / "build" / "blocks" / point.name))
    run = lambda band, tap, word, guess=None: (lambda: tune_point(point, folder / f"b{band}_t{tap}_f{word}", band, tap, word, guess))
    started = cpu_seconds()
    try:
        ends = parallel([run(0, 0, 64), run(0, 127, 64), run(3, 0, 64), run(3, 127, 64)])
        fast_bottom, fmax, fmin, slow_top = (one["f"] for one in ends)
        if fmax < HIGH or fmin > LOW:
            raise spice.SimError(f"the codes span {fmin / 1e9:.3f} to {fmax / 1e9:.3f} GHz, which misses 3.0 to 4.0 GHz")
        high_band = 0
        high_tap = tap_for(HIGH, 0, fast_bottom, 127, fmax)
        low_band = 3 if fast_bottom > LOW else 0
        low_tap = tap_for(LOW, 0, fmin, 127, slow_top) if low_band == 3 else tap_for(LOW, 0, fast_bottom, 127, fmax)
        points = [run(band, tap + step, word, 1.1 * target) for band, tap, target in ((high_band, high_tap, HIGH), (low_band, low_tap, LOW))
                  for step in (0, 1) for word in (127, 0)]
        found = [one["f"] for one in parallel(points)]
        shares = [overlap(*found[0:4]), overlap(*found[4:8])]
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"regulator and DCO on transistors, vref at the tap's dc level, fine word 64: band 0 at tap 127 and band 3 at tap 0")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"overlap of taps {high_tap} and {high_tap + 1} in band {high_band} (near 4.0 GHz): {shares[0] * 100:.1f}%; "
          f"of taps {low_tap} and {low_tap + 1} in band {low_band} (near 3.0 GHz): {shares[1] * 100:.1f}%")
    print(f"overlap_pct = {min(shares) * 100:.2f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
