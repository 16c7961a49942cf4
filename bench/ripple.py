"""Supply ripple at the output: 2 mV on vdd through the ladder, the LDO and the DCO, shaped by the loop's error transfer."""

import math
import shutil

import numpy as np

from sim import edges, spice, tuning

AMPLITUDE = 2e-3
RUN_FREQUENCIES = (50e6, 100e6)
RIPPLE_FROM = 2e-9
# The edges are read from a nanosecond after the sine starts, over exactly one of its periods.
SETTLE = 1e-9
AC_FROM, AC_TO = 1e6, 100e6


def edge_ripple(rising, frequency, start, stop, origin=0.0):
    """Time error phasor of rising edges at a ripple frequency, X in x(t) = Re{X exp(j w (t - origin))}, with the
    standard error of its parts.

    Edge k is fitted with an offset, k mean periods and a sine and cosine at the ripple frequency, so the mean
    period and a slow drift of the start do not leak into the phasor."""
    rising = np.asarray(rising, dtype=float)
    if frequency <= 0 or (stop - start) * frequency < 0.999:
        raise edges.MeasureError("the window must hold at least one whole period of the ripple")
    window = rising[(rising >= start) & (rising <= stop)]
    if len(window) < 8:
        raise edges.MeasureError(f"{len(window)} edges in the ripple window, too few for a fit")
    angle = 2 * math.pi * frequency * (window - origin)
    cycles = np.arange(len(window), dtype=float)
    basis = np.column_stack([np.ones_like(window), cycles, np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(basis, window, rcond=None)
    residual = window - basis @ solution
    spread = math.sqrt(float(np.sum(residual ** 2)) / max(len(window) - 4, 1))
    covariance = spread ** 2 * np.linalg.inv(basis.T @ basis)
    error = math.sqrt(max(covariance[2, 2], covariance[3, 3]))
    return complex(solution[3], -solution[2]), error


def frequency_phasor(time_error, frequency, f_dco):
    """Frequency swing phasor of a time error phasor: a late edge means a slow clock, so F = -j w f_dco X."""
    return -1j * 2 * math.pi * frequency * f_dco * np.asarray(time_error)


def direct_gain(swing, vreg_over_vdd, vreg_gain, amplitude=AMPLITUDE):
    """Hz a volt of vdd that reach the DCO's frequency other than through vreg, from a transient's frequency swing
    and the ac run's vreg over vdd at the same frequency. The sine's phasor is -j times its amplitude."""
    supply = -1j * amplitude
    return (swing - vreg_gain * vreg_over_vdd * supply) / supply


def largest_gain(gains):
    """Largest magnitude among the direct gains found at the transients' frequencies."""
    gains = np.atleast_1d(np.asarray(gains, dtype=complex))
    if not len(gains) or not np.all(np.isfinite(gains)):
        raise edges.MeasureError("no direct gain was found, or one is not a number")
    return float(np.max(np.abs(gains)))


def swing_amplitude(vreg_over_vdd, frequencies, vreg_gain, direct, f_dco, amplitude=AMPLITUDE, delay=0.0):
    """Open-loop time error amplitude of the DCO for a sine on vdd, through vreg, the direct path to frequency and
    the restorer's delay (s/V), which moves the edges without moving the frequency.

    The direct gain's and the delay's phases are known at the transients' frequencies only, so the magnitudes add."""
    frequencies = np.asarray(frequencies, dtype=float)
    swing = (np.abs(vreg_gain * np.asarray(vreg_over_vdd)) + abs(direct)) * amplitude
    return swing / (2 * math.pi * frequencies * f_dco) + abs(delay) * amplitude


def shaped_peak_to_peak(frequencies, amplitudes, error_transfer):
    """Peak-to-peak time error at the output for each ripple frequency: twice the open-loop amplitude times |E(f)|."""
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if frequencies.shape != amplitudes.shape or not len(frequencies):
        raise edges.MeasureError("each ripple frequency needs one amplitude")
    if np.any(amplitudes < 0) or not np.all(np.isfinite(amplitudes)):
        raise edges.MeasureError("a ripple amplitude is negative or not a number")
    return 2 * amplitudes * np.abs(error_transfer(frequencies))


def waveform_ripple(times, values, rising, frequency, start, stop, origin=0.0):
    """Phasor of a waveform at a ripple frequency, V in v(t) = Re{V exp(j w (t - origin))}, with its standard error.

    The waveform is first averaged over each clock period between rising edges, which takes out the ring's own
    ripple on vreg, and the means are fitted with an offset, a slope and a sine and cosine at the ripple frequency."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if frequency <= 0 or (stop - start) * frequency < 0.999:
        raise edges.MeasureError("the window must hold at least one whole period of the ripple")
    if times.shape != values.shape or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise edges.MeasureError("the waveform needs rising times and one value for each")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 9:
        raise edges.MeasureError(f"{len(rising)} edges in the ripple window, too few for a fit")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(rising, times, integral)
    means = np.diff(at_edges) / np.diff(rising)
    middles = (rising[1:] + rising[:-1]) / 2
    angle = 2 * math.pi * frequency * (middles - origin)
    basis = np.column_stack([np.ones_like(middles), middles - middles[0], np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    residual = means - basis @ solution
    spread = math.sqrt(float(np.sum(residual ** 2)) / max(len(means) - 4, 1))
    covariance = spread ** 2 * np.linalg.inv(basis.T @ basis)
    return complex(solution[3], -solution[2]), math.sqrt(max(covariance[2, 2], covariance[3, 3]))


def ring_level(values, times, start, stop):
    """Middle of a ring node's swing over a window, where its edges are taken."""
    inside = np.asarray(values)[(np.asarray(times) >= start) & (np.asarray(times) <= stop)]
    if len(inside) < 2:
        raise edges.MeasureError("no ring node record in the ripple window")
    return (float(np.max(inside)) + float(np.min(inside))) / 2


def transient(point, folder, codes, frequency, tmax):
    """One ripple run with 2 mV on vdd: the time error phasors of clk_dco and of the ring node that drives the
    restorer, and the phasor of vreg, each with its standard error.

    The ladder's 512 devices make a run four times as costly, and its path is read by the ac run, so the transient
    runs hold vref with a source at the tap's level. The tuning deck is run with ring1 in its record in place of
    fine_t0."""
    start = RIPPLE_FROM + SETTLE
    stop = start + 1 / frequency
    folder = spice.prepare(folder, point)
    tuning.write_params(folder, point, codes["band"], codes["tap"], codes["word"], tmax, stop + 0.1e-9,
                        ripple=(AMPLITUDE, frequency, RIPPLE_FROM))
    (folder / "reference.spice").write_text("vtap vref 0 {p_vtap}\n")
    shutil.copy(spice.ROOT / "tb" / "regulator.spice", folder / "regulator.spice")
    deck = spice.edited((spice.ROOT / "tb" / "loop_tune.sp").read_text(),
                        [("wrdata clock.txt v(clk_dco) v(vreg) v(fine_t0)", "wrdata clock.txt v(clk_dco) v(vreg) v(xdco.ring1)")])
    (folder / "loop_tune.sp").write_text(deck)
    found = spice.values(spice.run(folder / "loop_tune.sp", folder, minutes=20))
    if "clk_dco_held" not in found:
        raise spice.SimError(f"{folder}: the ripple run printed no clk_dco_held")
    times, (clock, vreg, ring) = edges.read_table(folder / "clock.txt", 3)
    rising = edges.crossings(times, clock, point.vdd / 2)
    ring_rising = edges.crossings(times, ring, ring_level(ring, times, start, stop))
    return {"clock": edge_ripple(rising, frequency, start, stop, RIPPLE_FROM),
            "ring": edge_ripple(ring_rising, frequency, start, stop, RIPPLE_FROM),
            "vreg": waveform_ripple(times, vreg, rising, frequency, start, stop, RIPPLE_FROM),
            "f_dco": (np.sum((rising >= start) & (rising <= stop)) - 1) / (np.max(rising[rising <= stop]) - np.min(rising[rising >= start]))}


def small_signal(point, folder, codes):
    """vreg over vdd from 1 to 100 MHz with the ladder, the LDO and the held ring, from tb/ripple_ac.sp.

    The held ring's operating point fails at some codes under either solver, so the deck runs with KLU and then
    with SPARSE. ngspice falls back to a transient run for an operating point that it can't find, and an ac run from
    that point has no loop gain in the LDO, so the runner refuses such a run and the next solver is tried."""
    folder = spice.prepare(folder, point)
    tuning.write_params(folder, point, codes["band"], codes["tap"], codes["word"], 1e-12, tuning.TUNE_STOP)
    (folder / "reference.spice").write_text(tuning.ladder_line(codes["tap"]))
    shutil.copy(spice.ROOT / "tb" / "regulator.spice", folder / "regulator.spice")
    deck = (spice.ROOT / "tb" / "ripple_ac.sp").read_text()
    tried = []
    for solver in ("klu", "sparse"):
        (folder / "ripple_ac.sp").write_text(spice.edited(deck, [(".options sparse", f".options {solver}")]))
        try:
            log = spice.run(folder / "ripple_ac.sp", folder, minutes=10)
        except spice.SimError as error:
            tried.append(f"{solver}: {error}")
            continue
        found = spice.values(log)
        if "clk_dco_held" not in found:
            raise spice.SimError(f"{folder}: the ac run printed no clk_dco_held")
        frequencies, real, imaginary = read_ac(folder / "ripple_ac.txt")
        if frequencies[0] > AC_FROM * 1.01 or frequencies[-1] < AC_TO * 0.99:
            raise edges.MeasureError(f"the ac run spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not 1 to 100 MHz")
        return frequencies, real + 1j * imaginary
    raise spice.SimError(f"{folder}: the ac run found no operating point ({'; '.join(tried)})")


def read_ac(path):
    """An ngspice wrdata record of one complex vector: frequency, real and imaginary part."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise edges.MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise edges.MeasureError(f"{path}: expected rising frequencies in three columns, found {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]
