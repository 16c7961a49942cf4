"""The loop's linear response, as built: TDC, PI with Ki = Kp/64, two reference cycles of latency, the fine gates' RC.

Time runs in reference cycles. A TDC sample taken at reference edge k sets the fine word at edge k + latency, and the
word is in force over the next period, so it first moves the divided edge at k + latency + 1. The fine gates follow a
word change with a first-order lag tau, which spreads a word step's frequency change over that period and the ones
after it."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize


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
