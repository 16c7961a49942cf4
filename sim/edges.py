"""Edge times and the loop figures taken from them: phase error, lock time, lock error, counts and correction signs."""

import math
import warnings

import numpy as np


class MeasureError(ValueError):
    """Input that a figure can't be taken from: no edges, a garbled record, a window with nothing in it."""


def crossings(times, volts, level, rising=True):
    """Times at which a waveform crosses level in one direction, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the waveform's time does not increase")
    above = volts >= level
    step = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    left, right = step, step + 1
    share = (level - volts[left]) / (volts[right] - volts[left])
    return times[left] + share * (times[right] - times[left])


def phase_errors(ref_edges, div_edges, period):
    """Pair each reference edge with the divided edge nearest to it: error = t_div - t_ref.

    A reference edge with no divided edge within half a period is a slip and fails the measurement."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no edges to pair")
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    pairs = []
    for t_ref in ref_edges:
        if t_ref < div_edges[0] - period / 2 or t_ref > div_edges[-1] + period / 2:
            continue
        nearest = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        if abs(nearest - t_ref) >= period / 2:
            raise MeasureError(f"the reference edge at {t_ref * 1e9:.3f} ns has no divided edge within half a period")
        pairs.append((t_ref, nearest - t_ref))
    if not pairs:
        raise MeasureError("no reference edge lies within the divided edges")
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


def lock_time(edge_times, errors, window, start=0.0):
    """Time, from start, after which every error stays within +-window: the first edge after the last miss.

    Returns math.inf when the last edge is still outside the window."""
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or len(edge_times) != len(errors):
        raise MeasureError("lock time needs one error for each edge")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) == 0:
        return edge_times[0] - start
    if outside[-1] == len(errors) - 1:
        return math.inf
    return edge_times[outside[-1] + 1] - start


def worst_error(edge_times, errors, after):
    """Largest error magnitude at edges from time after to the end."""
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    late = np.abs(errors[edge_times >= after])
    if len(late) == 0:
        raise MeasureError(f"no edge after {after * 1e9:.1f} ns")
    return float(np.max(late))


def count_errors(fast_edges, div_edges, n):
    """Divided periods whose span does not hold exactly n rising edges of the fast clock."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) < 2:
        raise MeasureError("counting needs two or more divided edges")
    if len(fast_edges) == 0 or fast_edges[0] > div_edges[0] or fast_edges[-1] < div_edges[-1]:
        raise MeasureError("the fast clock's edges do not span the divided periods")
    counts = np.searchsorted(fast_edges, div_edges[1:]) - np.searchsorted(fast_edges, div_edges[:-1])
    return int(np.sum(counts != n)), counts


def sign_errors(errors, corrections, least):
    """Cycles whose fine-word correction has the wrong sign for the phase error.

    A late divided clock (error > 0) means a slow oscillator, which a lower fine word speeds up, so the right
    correction has the opposite sign to the error. Errors smaller than least are not judged; a zero correction
    against a larger error is wrong."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if len(errors) == 0 or len(errors) != len(corrections):
        raise MeasureError("the sign test needs one correction for each error")
    judged = np.abs(errors) >= least
    if not np.any(judged):
        raise MeasureError(f"no phase error reached {least * 1e12:.1f} ps, so no sign could be judged")
    wrong = judged & (np.sign(corrections) != -np.sign(errors))
    return int(np.sum(wrong)), int(np.sum(judged))


def duty_cycle(times, volts, level, after=0.0):
    """Mean share of each whole period after a time that a clock spends above level, rising edge to rising edge."""
    rising = crossings(times, volts, level)
    falling = crossings(times, volts, level, rising=False)
    rising = rising[rising >= after]
    if len(rising) < 3:
        raise MeasureError(f"only {len(rising)} rising edges after {after * 1e9:.2f} ns, too few for a duty cycle")
    periods = np.diff(rising)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise MeasureError("the clock's periods differ by more than 20%, so it has a glitch or a missing edge")
    shares = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise MeasureError(f"the period from {start * 1e9:.3f} ns holds {len(inside)} falling edges")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair for each vector."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns of two or more rows, found {data.shape}")
    # After a breakpoint ngspice can take steps far below the ten digits that it prints, so several rows show the
    # same time. Only the last of them is kept; a time that falls is a garbled record and fails.
    times = data[:, 0]
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: the time column falls")
    kept = np.append(np.diff(times) > 0, True)
    data = data[kept]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
