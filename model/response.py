"""The loop's linear response, as built: TDC, PI with Ki = Kp/64, two reference cycles of latency, the fine gates' RC.
python -m model.response prints the acquisition gear's choice on the blocks bench's parameter files in tests/cases, and
python -m model.response --handover DIR ... the handover gear's bandwidth and peaking on a blocks run's folders.

Time runs in reference cycles. A TDC sample taken at reference edge k sets the fine word at edge k + latency, and the
word is in force over the next period, so it first moves the divided edge at k + latency + 1. The fine gates follow a
word change with a first-order lag tau, which spreads a word step's frequency change over that period and the ones
after it."""

import argparse
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from sim import spice

from .loop import F_REF


@dataclass
class Loop:
    f_ref: float = 250e6
    ndiv: int = 16
    f_out: float = 4.0e9
    dco_gain: float = 0.8e6      # Hz a fine LSB, magnitude
    tdc_step: float = 5.3e-12    # s a TDC LSB
    kp: float = 0.75             # fine LSBs a TDC LSB
    ki_ratio: float = 1 / 64
    latency: int = 2
    fine_tau: float = 0.84e-9

    @property
    def per_lsb(self):
        """TDC LSBs that one fine LSB moves the divided edge in one reference period."""
        return self.ndiv * self.dco_gain / self.f_out ** 2 / self.tdc_step

    @property
    def gain(self):
        """Proportional loop gain a reference cycle."""
        return self.kp * self.per_lsb


def lag(loop, z):
    """Share of a word step's phase that lands in each period from its first, as a transfer in z."""
    period = 1 / loop.f_ref
    if loop.fine_tau <= 0:
        return np.ones_like(z)
    r = np.exp(-period / loop.fine_tau)
    spread = loop.fine_tau / period * (1 - r)
    return (1 - spread) + spread * (1 - r) * z ** -1 / (1 - r * z ** -1)


def open_loop(loop, f):
    return open_loop_z(loop, np.exp(2j * np.pi * np.asarray(f, dtype=float) / loop.f_ref))


def open_loop_z(loop, z):
    accumulate = 1 / (1 - z ** -1)
    filter_ = loop.kp * (1 + loop.ki_ratio * accumulate)
    return filter_ * loop.per_lsb * lag(loop, z) * z ** -(loop.latency + 1) * accumulate


def jitter_transfer(loop, f):
    """Reference (and TDC) time error to output time error."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    """Oscillator time error to output time error."""
    return 1 / (1 + open_loop(loop, f))


def _grid(loop):
    return np.geomspace(loop.f_ref * 1e-5, loop.f_ref / 2 * 0.999, 6000)


def bandwidth(loop):
    """Lowest frequency at which the jitter transfer falls below -3 dB."""
    f = _grid(loop)
    below = np.flatnonzero(np.abs(jitter_transfer(loop, f)) < 10 ** (-3 / 20))
    if not len(below):
        raise ValueError("the jitter transfer never falls below -3 dB up to half the reference frequency")
    k = below[0]
    if k == 0:
        raise ValueError("the jitter transfer is below -3 dB at the lowest frequency of the grid")
    level = lambda frequency: 20 * np.log10(abs(jitter_transfer(loop, frequency))) + 3
    return float(optimize.brentq(level, f[k - 1], f[k], xtol=1e-6 * f[k]))


def peaking_db(loop):
    f = _grid(loop)
    return float(max(20 * np.log10(np.max(np.abs(jitter_transfer(loop, f)))), 0.0))


def settle(loop, cycles, phase, drift, gear=None, tdc_range=None):
    """Phase error (TDC LSBs, positive when the divided edge is late) at each of cycles reference edges, from phase at
    the first edge with the oscillator drift LSBs a cycle slow, in the time domain of open_loop_z. gear = (kp, ki,
    length) runs those gains for the first length cycles. tdc_range clips what the filter sees, as a saturated TDC
    word does."""
    period = 1 / loop.f_ref
    r = math.exp(-period / loop.fine_tau) if loop.fine_tau > 0 else 0.0
    spread = loop.fine_tau / period * (1 - r) if loop.fine_tau > 0 else 0.0
    words = [0.0] * (loop.latency + 1)
    x, integral, tail, previous = float(phase), 0.0, 0.0, 0.0
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = x
        seen = x if tdc_range is None else min(max(x, -tdc_range), tdc_range)
        kp, ki = (gear[0], gear[1]) if gear and k < gear[2] else (loop.kp, loop.kp * loop.ki_ratio)
        integral += ki * seen
        words.append(kp * seen + integral)
        word = words[-1 - loop.latency]
        tail = r * tail + spread * (1 - r) * previous
        previous = word
        x += drift - loop.per_lsb * ((1 - spread) * word + tail)
    return errors


def lock_cycles(errors, window):
    """Edges until the first one after the last error outside window (0 when none is)."""
    outside = np.nonzero(np.abs(np.asarray(errors)) > window)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


# Acquisition gears to compare: Kp and Ki as multiples of the tracking gains, and the length in reference cycles
GEARS = [None, (2, 4, 64), (2, 8, 32), (2, 8, 64), (2, 8, 128), (2, 16, 64), (1, 4, 64), (1, 8, 64), (4, 16, 64)]
CHOSEN = (2, 8, 64)
PRESET_PHASES = (60e-12, -60e-12)
PRESET_SHARES = (1e-3, -1e-3)
LOCK_WINDOW = 20e-12
LOCK_BY = 160e-9
TDC_RANGE = 20


def preset_errors(loop, gear, phase, share, cycles=250):
    """Phase errors (s) from a phase error at the first edge with the oscillator share fast, the gear given as
    multiples of the loop's own gains."""
    drift = -share * loop.ndiv / loop.f_out / loop.tdc_step
    gains = (gear[0] * loop.kp, gear[1] * loop.kp * loop.ki_ratio, gear[2]) if gear else None
    return settle(loop, cycles, phase / loop.tdc_step, drift, gains, TDC_RANGE) * loop.tdc_step


def preset_worst(loop, gear):
    """Worst lock time (s) and worst error (s) from LOCK_BY on, over both phases and both offsets."""
    period = 1 / loop.f_ref
    runs = [preset_errors(loop, gear, phase, share) for phase in PRESET_PHASES for share in PRESET_SHARES]
    late = int(round(LOCK_BY / period))
    return (max(lock_cycles(errors, LOCK_WINDOW) for errors in runs) * period,
            max(float(np.max(np.abs(errors[late:]))) for errors in runs))


def corner_loop(table):
    """The loop at 16 x f_ref on a parameter file, with Kp as model.loop chooses it."""
    from . import run

    _, gain, (mantissa, shift) = run.preset_codes(table)
    return Loop(f_ref=table["f_ref"], ndiv=run.N, f_out=run.N * table["f_ref"], dco_gain=abs(gain),
                tdc_step=table["tdc_step"], kp=mantissa * 2 ** shift / 16, fine_tau=table["dco_fine_tau"])


# lovat_cal's gain step: DRIVE TDC LSBs on the proportional path at unit norm (64), the cycles that the phase takes
# to cross SPAN LSBs, and norm = cycles x 64 x GAIN_TARGET x DRIVE / SPAN / 256, held to NORM_MIN to NORM_MAX
GAIN_TARGET, DRIVE, SPAN, NORM_MIN, NORM_MAX, UNIT_NORM = 28, 4, 32, 24, 192, 64


def gain_step(unit_gain):
    """The norm that lovat_cal's gain step reads for a loop gain unit_gain a reference cycle at unit norm, before its
    range check, and the cycles of its ramp."""
    if unit_gain <= 0:
        raise spice.SimError("the loop gain at unit norm must be positive")
    cycles = int(SPAN / (DRIVE * unit_gain))
    return cycles * (UNIT_NORM * GAIN_TARGET * DRIVE // SPAN) >> 8, cycles


def norm_margin(norm):
    """How far a norm that the gain step reads lies inside NORM_MIN to NORM_MAX, as the smaller of the two ratios
    (below 1 outside the range)."""
    if norm <= 0:
        return 0.0
    return min(norm / NORM_MIN, NORM_MAX / norm)


def logic_norm(unit_gain):
    """The norm that lovat_cal's gain step sets for a loop gain unit_gain a reference cycle at unit norm, and
    whether the step succeeds. A norm outside the range sets the nearer bound, and a ramp that runs out of its
    cycle count leaves the preset 64."""
    norm, cycles = gain_step(unit_gain)
    if cycles >= 1023:
        return UNIT_NORM, False
    if not NORM_MIN <= norm <= NORM_MAX:
        return min(max(norm, NORM_MIN), NORM_MAX), False
    return norm, True


def loop_at(ndiv, gain, frequency, step, tau, mantissa, shift):
    """The loop's linear response at N with the DCO gain measured at frequency, normalised as the logic would."""
    unit = Loop(f_ref=F_REF, ndiv=ndiv, f_out=ndiv * F_REF, dco_gain=abs(gain) * ndiv * F_REF / frequency,
                tdc_step=step, kp=mantissa * 2 ** shift / 16, fine_tau=tau)
    norm, measured = logic_norm(unit.gain)
    unit.kp *= norm / UNIT_NORM
    return unit, norm, measured


# Handover gears to compare, Kp and Ki as multiples of the tracking gains, judged at the ends of the norm's spread
HANDOVER_GEARS = [(1, 1), (1, 2), (2, 2), (2, 4), (2, 8)]
HANDOVER_CHOSEN = (2, 4)
NORM_SPREAD = (0.9, 1.0, 1.1)
# a handover's preload this many fine LSBs off, as the first step of a ramp at 0.665 V can be
PRELOAD_LSB = 6
KP_LINE = re.compile(r"\bKp (\d+)x2\^(\d+)/16\b")


def blocks_kp(text):
    """Kp (mantissa, shift) that a blocks bench log names, which must be one choice in the PI's range."""
    found = {(int(mantissa), int(shift)) for mantissa, shift in KP_LINE.findall(text)}
    if len(found) != 1:
        raise ValueError(f"the blocks log names {len(found)} different Kp choices where one was expected")
    mantissa, shift = found.pop()
    if not (1 <= mantissa <= 7 and 0 <= shift <= 7):
        raise ValueError(f"Kp {mantissa}x2^{shift}/16 is outside the PI's mantissa and shift")
    return mantissa, shift


def normalised_loop(table, kp):
    """The loop at 16 x f_ref on a parameter file with Kp (mantissa, shift) and the norm that the gain step sets,
    as the blocks bench builds it for its bandwidth and peaking rows."""
    from . import run

    _, gain, (mantissa, shift) = run.preset_codes(table, kp=kp)
    frequency = table["f_ref"] * run.N
    loop, _, measured = loop_at(run.N, gain, frequency, table["tdc_step"], table["dco_fine_tau"], mantissa, shift)
    if not measured:
        raise ValueError("the gain step would leave the norm at its preset on this file")
    return loop


def gear_spread(loop, gear, spreads=NORM_SPREAD):
    """(spread, bandwidth, peaking) of the gear's own gains, as multiples of the loop's, with the loop gain scaled
    by each spread."""
    rows = []
    for spread in spreads:
        geared = replace(loop, kp=gear[0] * loop.kp * spread, ki_ratio=gear[1] / gear[0] * loop.ki_ratio)
        rows.append((spread, bandwidth(geared), peaking_db(geared)))
    return rows


def preload_peak(loop, gear, offset=PRELOAD_LSB, length=64, cycles=600):
    """Largest phase error (s) after a step whose preload leaves the word offset fine LSBs off, with the gear (Kp and
    Ki as multiples of the loop's) for length cycles, or the tracking gains alone for None."""
    gains = (gear[0] * loop.kp, gear[1] * loop.kp * loop.ki_ratio, length) if gear else None
    errors = settle(loop, cycles, 0.0, offset * loop.per_lsb, gains, TDC_RANGE)
    return float(np.max(np.abs(errors))) * loop.tdc_step


def handover_table(folders):
    from . import params

    worst = 0.0
    for folder in folders:
        folder = Path(folder)
        table = params.read(folder / "lovat.params")
        try:
            log = (folder / "command.log").read_text()
        except OSError as error:
            raise ValueError(f"{folder / 'command.log'} can't be read: {error.strerror}") from None
        kp = blocks_kp(log)
        loop = normalised_loop(table, kp)
        print(f"{table['corner']}: Kp {kp[0]}x2^{kp[1]}/16, loop gain {loop.gain:.4f} after the norm, tracking gear "
              f"{bandwidth(loop) / 1e6:.2f} MHz and {peaking_db(loop):.2f} dB, largest error after a preload "
              f"{PRELOAD_LSB} fine LSBs off {preload_peak(loop, None) * 1e12:.1f} ps")
        for gear in HANDOVER_GEARS:
            rows = gear_spread(loop, gear)
            mark = " (chosen)" if gear == HANDOVER_CHOSEN else ""
            figures = ", ".join(f"x{spread:.1f} {width / 1e6:.2f} MHz {peak:.2f} dB" for spread, width, peak in rows)
            print(f"  Kp x {gear[0]}, Ki x {gear[1]}{mark}: {figures}, preload {preload_peak(loop, gear) * 1e12:.1f} ps")
            if gear == HANDOVER_CHOSEN:
                worst = max([worst] + [peak for _, _, peak in rows])
    print(f"handover_gear_peaking_db = {worst:.3f}")


def main(argv=None):
    from . import logic_bench, params

    parser = argparse.ArgumentParser(prog="python -m model.response")
    parser.add_argument("--handover", nargs="+", metavar="DIR",
                        help="blocks run folders (lovat.params and command.log) to judge the handover gear on")
    options = parser.parse_args(argv)
    if options.handover:
        handover_table(options.handover)
        return

    for corner in logic_bench.CORNERS:
        loop = corner_loop(params.read(logic_bench.corner_file(corner)))
        print(f"{corner}: Kp {loop.kp:.3f} fine LSB a TDC LSB, loop gain {loop.gain:.3f}, tracking gear "
              f"{bandwidth(loop) / 1e6:.2f} MHz and {peaking_db(loop):.2f} dB")
        for gear in GEARS:
            lock, worst = preset_worst(loop, gear)
            if gear is None:
                name = "tracking gains alone"
            else:
                geared = replace(loop, kp=gear[0] * loop.kp, ki_ratio=gear[1] / gear[0] * loop.ki_ratio)
                name = f"Kp x {gear[0]}, Ki x {gear[1]} for {gear[2]} cycles (peaking {peaking_db(geared):.1f} dB in the gear)"
            mark = " (chosen)" if gear == CHOSEN else ""
            print(f"  {name}{mark}: lock {lock * 1e9:.0f} ns, largest error after {LOCK_BY * 1e9:.0f} ns "
                  f"{worst * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
