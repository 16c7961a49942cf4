"""The loop gain at 4.0 GHz in every band on transistors, and what the gain step makes of it at the reset Kp.

python3 -m bench.gain_step [--corner tt] [--vdd V] [--temp T] [--crossing NAME] [--out DIR]"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from model.loop import reset_kp
from sim import deck, edges, parameters, spice
from sim.tuning import cpu_seconds, parallel

from . import blocks

# At ss and -40 C band 3 runs near 0.65 GHz at tap 0, too slow for four edges between the tuning's 2 and 6 ns, so
# the curves' runs go on to 12 ns. The fine word's ends, near 4.0 GHz, keep the tuning's window.
CURVE_STOP = 12e-9


def lag_codes(curves, gains, target=blocks.HIGH):
    """Band, tap and fine word for target at which the fine lag is measured: the band that the search's band SAR
    takes from the curves' points at tap 64, or the one that codes_for takes when that band does not reach target
    at fine word 64. Returns the codes and whether they are the search's."""
    band = blocks.band_choice({one: points[blocks.CURVE_TAPS.index(64)]["f"] for one, points in curves.items()})
    searched = band in gains
    if not searched:
        band, _ = blocks.codes_for(target, curves)
    one = gains[band]
    return {"band": band, "tap": one["tap"], "word": blocks.fine_word(target, one["fast"], one["slow"])}, searched


def per_lsb_range(rows):
    if not rows:
        raise spice.SimError("no band gives a loop, so there is no per_lsb")
    values = [one["per_lsb"] for one in rows.values()]
    return min(values), max(values)


def measure(point, folder):
    """Every band's curve at fine word 64, every band's tap for 4.0 GHz with its fine gain, the TDC's step and the
    fine lag, two runs at a time; the loops at the reset Kp, or None where no band reaches 4.0 GHz."""
    curves = blocks.band_curves(point, folder / "tune", CURVE_STOP)
    points = [one for band in curves.values() for one in band]
    gains, made = blocks.band_ends(point, folder / "tune", curves, points)
    found = {"curves": curves, "fastest": max(points, key=lambda one: one["f"]), "made": made, "rows": None}
    if not gains:
        return found

    codes, searched = lag_codes(curves, gains)
    steps, jobs = blocks.lag_jobs(point, folder / "tune", codes)
    tdc_found, *lag_runs = parallel([lambda: parameters.short_run(point, folder / "tdc", "tdc.sp", parameters.TDC_CUT, minutes=30)]
                                    + jobs)
    tdc = parameters.tdc(tdc_found)
    lag = blocks.lag_readings(point, steps, lag_runs)
    kp = reset_kp()
    rows = blocks.reset_loops(gains, tdc["tdc_step"], lag["tau"], kp)
    return found | {"codes": codes, "searched": searched, "tdc": tdc, "lag": lag, "kp": kp, "rows": rows}


def report(point, found):
    print(f"gain step at {point.name} ({point.process}, {point.vdd:g} V, {point.temp:g} C, rfac {point.rfac:g}, cfac {point.cfac:g}): "
          "regulator and DCO on transistors with vref at the tap's dc level")
    for band, points in found["curves"].items():
        print(f"band {band} at fine word 64: " + ", ".join(f"tap {one['tap']} {one['f'] / 1e9:.4f} GHz" for one in points))
    if found["rows"] is None:
        fastest = found["fastest"]
        print(f"no band reaches 4.0 GHz at fine word 64: the fastest run, band {fastest['band']} at tap {fastest['tap']}, "
              f"gave {fastest['f'] / 1e9:.4f} GHz")
        print(f"fmax_ghz = {fastest['f'] / 1e9:.4f}")
        return

    codes, lag, (mantissa, shift) = found["codes"], found["lag"], found["kp"]
    where = "the search's band" if found["searched"] else "the band nearest mid-range, as the search's does not reach 4.0 GHz"
    print(f"TDC step {found['tdc']['tdc_step'] * 1e12:.3f} ps (tb/tdc.sp as the blocks bench cuts it)")
    print(f"fine lag {lag['tau'] * 1e9:.3f} ns, the mean of fine words {lag['steps'][0]['words'][0]} to "
          f"{lag['steps'][0]['words'][1]} and back at band {codes['band']}, tap {codes['tap']}, word {codes['word']} ({where})")
    print(f"every band at 4.0 GHz, N = 16, the LOOP register's reset Kp, {mantissa} x 2^{shift} / 16 (fine gain from the "
          f"fine word's ends at the band's tap, {len(found['made'])} runs; loop gain a cycle = Kp x norm/64 x per_lsb)")
    for band, one in found["rows"].items():
        at_read = (f"{one['read_bandwidth'] / 1e6:.2f} MHz and {one['read_peaking']:.2f} dB" if "read_bandwidth" in one
                   else "no loop")
        print(f"  band {band}, tap {one['tap']}: fine gain {one['fine_share'] * 100:.4f}% of {one['f'] / 1e9:.4f} GHz, "
              f"per_lsb {one['per_lsb']:.4f}, loop gain {one['unit_gain']:.4f} at norm 64; the gain step reads norm "
              f"{one['read']} (margin {one['margin']:.3f}, norm {one['norm']} set{'' if one['measured'] else ' after a failed step'}): "
              f"{at_read} at norm {one['read']}, {one['unit_bandwidth'] / 1e6:.2f} MHz and {one['unit_peaking']:.2f} dB "
              "at norm 64")
    low, high = per_lsb_range(found["rows"])
    print(f"per_lsb_min = {low:.4f}")
    print(f"per_lsb_max = {high:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--crossing", default=None, help=", ".join(deck.CROSSINGS))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    started = cpu_seconds()
    try:
        point = deck.conditions(args.corner, args.crossing, args.vdd, args.temp)
        folder = Path(args.out or spice.ROOT / "build" / "gain_step" / f"{point.name}_vdd_{point.vdd:g}_temp_{point.temp:g}")
        found = measure(point, folder)
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds() - started:.1f}")
        return 1
    report(point, found)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gain_step.json").write_text(json.dumps({"point": dataclasses.asdict(point)} | found, indent=1, default=float))
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0 if found["rows"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
