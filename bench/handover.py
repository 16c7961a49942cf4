"""Ladder, LDO and DCO on transistors through a bypass opening: the logic's release, or a tap step at the crest of
supply ripple against the same step without it.

python3 -m bench.handover --corner ff --codes BAND TAP WORD [--release | --step 1]"""

import argparse
import math
import shutil
import sys
from pathlib import Path

from sim import spice
from sim.tuning import cpu_seconds, fine_lines

RAMP = 0.5e-9
# The loop deck's largest step: at 50 steps a cycle, as the tuning runs take, ff stopped with 'Timestep too small'
# at a kit buffer, and the ring ran 0.12% slower than at 2 ps.
TMAX = 2e-12
ENABLE = 2.7e-9
BYPASS = 4e-9
# The deck reads the step 4 ns after the bypass opens, and the ripple's effect 20 ns after it.
AFTER, LATE = 4e-9, 20e-9
RIPPLE, RIPPLE_FREQUENCY = 2e-3, 1e6
# a release as in the loop deck, and a step once vref has sat on the old tap
RELEASE_AT = 14e-9
SETTLE, STEP_AT = 6e-9, 14e-9
FIGURES = ("dco16_before_ps", "dco16_after_ps", "dco16_late_ps", "divided_before_ps", "divided_after_ps")


def ladder_line(tap_from, tap_to):
    """The ladder's instance with sel_old on tap_from and sel_new on tap_to. When both are one tap, sel_new drives
    a wire load alone."""
    for tap in (tap_from, tap_to):
        if not 0 <= tap <= 127:
            raise spice.SimError(f"tap {tap} is outside 0 to 127")
    names = ["vss"] * 128
    names[tap_to] = "sel_new"
    names[tap_from] = "sel_old"
    lines = [f"xladder {' '.join(names)} bypass vref vdd_ladder vss lovat_ladder"]
    if tap_from == tap_to:
        lines.append("cw_sel_new sel_new vss {cw*cfac}")
    return "\n".join(lines) + "\n"


def crest_phase(frequency, time):
    """Phase in degrees of ngspice's sin() source so that its crest falls at time."""
    return (90.0 - 360.0 * frequency * time) % 360.0


def run(point, folder, band, tap_from, tap_to, word, settle, step=None, ripple=0.0, tmax=None):
    """One run of tb/ladder_handover.sp. Without a step the bypass opens once, at settle. With one, the tap changes
    at step and the bypass closes for BYPASS from there. The ripple's crest falls on the step, or on the opening
    when there is no step. Returns the deck's figures."""
    folder = spice.prepare(folder, point)
    if step is None:
        far, opened, crest = 1.0, settle, settle
    else:
        if tap_from == tap_to or step < settle + 1e-9:
            raise spice.SimError("a step needs two taps and must come at least 1 ns after the first opening")
        far, opened, crest = step, step + BYPASS, step
    upper, lower = fine_lines(word, point.vdd)
    names = {"p_ramp": RAMP, "p_enable": ENABLE, "p_settle": settle, "p_step": far, "p_bypass": BYPASS,
             "p_tstop": opened + LATE + 5e-9, "p_tmax": tmax or TMAX, "p_ripple": ripple,
             "p_fm": RIPPLE_FREQUENCY, "p_phase": crest_phase(RIPPLE_FREQUENCY, crest),
             "p_band0": point.vdd * (band & 1), "p_band1": point.vdd * (band >> 1)}
    names |= {f"p_ft{k}": v for k, v in enumerate(upper)} | {f"p_fb{k}": v for k, v in enumerate(lower)}
    (folder / "handover.params").write_text(".param " + " ".join(f"{k}={v:.9g}" for k, v in names.items()) + "\n")
    control = {"c_vmid": point.vdd / 2, "c_opened": opened, "c_after": AFTER, "c_late": LATE}
    (folder / "handover_control.spice").write_text("".join(f"let {k} = {v:.9g}\n" for k, v in control.items()))
    (folder / "handover_ladder.spice").write_text(ladder_line(tap_from, tap_to))
    shutil.copy(spice.ROOT / "tb" / "ladder_handover.sp", folder / "ladder_handover.sp")
    found = spice.values(spice.run(folder / "ladder_handover.sp", folder, minutes=30))
    if missing := [name for name in FIGURES if not math.isfinite(found.get(name, math.nan))]:
        raise spice.SimError(f"{folder}: the handover run printed no {', '.join(missing)}")
    return found


def step_pct(found, period=4e-9):
    """16 DCO periods, a divided period at N = 16, just before the opening and from 20 ns after it, when the hold
    switch has opened at every corner: each against the reference period, and their difference, in percent."""
    before, after = (found[name] * 1e-12 for name in ("dco16_before_ps", "dco16_late_ps"))
    if not 0.5 * period < before < 2 * period or not 0.5 * period < after < 2 * period:
        raise spice.SimError(f"16 DCO periods of {before * 1e9:.4f} and {after * 1e9:.4f} ns are not a divided period")
    return 100 * (before / period - 1), 100 * (after / period - 1), 100 * (after / before - 1)


def ripple_pct(rippled, clean):
    """How far the frequency 20 ns after the opening moved with the ripple, in percent of the clean run's."""
    with_ripple, without = rippled["dco16_late_ps"], clean["dco16_late_ps"]
    if not with_ripple > 0 or not without > 0:
        raise spice.SimError("a handover run gave no positive period 20 ns after the bypass opened")
    return 100 * (without / with_ripple - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--codes", nargs=3, type=int, metavar=("BAND", "TAP", "WORD"), required=True)
    parser.add_argument("--step", type=int, default=0, help="taps to step by, with and without ripple; 0 is a release")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner, args.vdd, args.temp)
    band, tap, word = args.codes
    folder = Path(args.out or spice.ROOT / "build" / "handover" / point.name)
    started = cpu_seconds()
    try:
        if args.step:
            clean = run(point, folder / "clean", band, tap, tap + args.step, word, SETTLE, STEP_AT)
            rippled = run(point, folder / "ripple", band, tap, tap + args.step, word, SETTLE, STEP_AT, ripple=RIPPLE)
            for name in ("dco16_late_ps", "vref_late_mv", "vreg_late_mv"):
                print(f"{name}: {clean.get(name, math.nan):.4f} without ripple, {rippled.get(name, math.nan):.4f} with it")
            print(f"handover_ripple_pct = {ripple_pct(rippled, clean):.4f}")
        else:
            found = run(point, folder / "release", band, tap, tap, word, RELEASE_AT)
            before, after, step = step_pct(found)
            for name in ("vref_before_mv", "vref_late_mv", "vreg_before_mv", "vreg_late_mv"):
                print(f"{name} = {found.get(name, math.nan):.4f}")
            print(f"period_before_pct = {before:.4f}")
            print(f"period_late_pct = {after:.4f}")
            print(f"release_step_pct = {step:.4f}")
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
