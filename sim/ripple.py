"""Supply ripple at the output: 2 mV on vdd through the ladder, the LDO and the DCO, shaped by the loop's error transfer."""

import math
import shutil

import numpy as np

from . import edges, spice, tuning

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


def swing_amplitude(vreg_over_vdd, frequencies, vreg_gain, direct, f_dco, amplitude=AMPLITUDE):
    """Open-loop time error amplitude of the DCO for a sine on vdd, through vreg and the direct path.

    The direct gain's phase is known at the transients' frequencies only, so the two paths' magnitudes add."""
    frequencies = np.asarray(frequencies, dtype=float)
    swing = (np.abs(vreg_gain * np.asarray(vreg_over_vdd)) + abs(direct)) * amplitude
    return swing / (2 * math.pi * frequencies * f_dco)


def shaped_peak_to_peak(frequencies, amplitudes, error_transfer):
    """Peak-to-peak time error at the output for each ripple frequency: twice the open-loop amplitude times |E(f)|."""
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if frequencies.shape != amplitudes.shape or not len(frequencies):
        raise edges.MeasureError("each ripple frequency needs one amplitude")
    if np.any(amplitudes < 0) or not np.all(np.isfinite(amplitudes)):
        raise edges.MeasureError("a ripple amplitude is negative or not a number")
    return 2 * amplitudes * np.abs(error_transfer(frequencies))


def transient(point, folder, codes, frequency, tmax):
    """One ripple run: the time error phasor of clk_dco for 2 mV on vdd, and its standard error.

    The ladder's 512 devices make a run four times as costly, and its path is read by the ac run, so the transient
    runs hold vref with a source at the tap's level."""
    start = RIPPLE_FROM + SETTLE
    stop = start + 1 / frequency
    run = tuning.regulator_run(point, folder, codes["band"], codes["tap"], codes["word"], tmax, stop=stop + 0.1e-9,
                               ripple=(AMPLITUDE, frequency, RIPPLE_FROM))
    rising = edges.crossings(run["times"], run["clock"], point.vdd / 2)
    return edge_ripple(rising, frequency, start, stop, RIPPLE_FROM)


def small_signal(point, folder, codes):
    """vreg over vdd from 1 to 100 MHz with the ladder, the LDO and the held ring, from tb/ripple_ac.sp."""
    folder = spice.prepare(folder, point)
    tuning.write_params(folder, point, codes["band"], codes["tap"], codes["word"], 1e-12, tuning.TUNE_STOP)
    (folder / "reference.spice").write_text(tuning.ladder_line(codes["tap"]))
    for deck in ("ripple_ac.sp", "regulator.spice"):
        shutil.copy(spice.ROOT / "tb" / deck, folder / deck)
    found = spice.values(spice.run(folder / "ripple_ac.sp", folder, minutes=10))
    if "clk_dco_held" not in found:
        raise spice.SimError(f"{folder}: the ac run printed no clk_dco_held")
    frequencies, real, imaginary = read_ac(folder / "ripple_ac.txt")
    if frequencies[0] > AC_FROM * 1.01 or frequencies[-1] < AC_TO * 0.99:
        raise edges.MeasureError(f"the ac run spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not 1 to 100 MHz")
    return frequencies, real + 1j * imaginary


def read_ac(path):
    """An ngspice wrdata record of one complex vector: frequency, real and imaginary part."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise edges.MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise edges.MeasureError(f"{path}: expected rising frequencies in three columns, found {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]
