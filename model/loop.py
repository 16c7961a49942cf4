"""The loop's figures as the logic builds them, and the Kp that the benches and the model choose from them."""

import math

N = 16
F_REF = 250e6
LOOP_GAIN = 0.11
# The logic takes two reference cycles from a TDC sample to the fine word that it sets.
LATENCY = 2


def proportional_gain(step, gain, frequency):
    """Kp as a mantissa and shift, Kp = mantissa x 2^shift / 16 fine LSBs per TDC LSB, nearest to the loop gain."""
    per_lsb = N * abs(gain) / frequency ** 2
    wanted = LOOP_GAIN * step / per_lsb
    choices = [(mantissa, shift) for mantissa in range(1, 8) for shift in range(8)]
    mantissa, shift = min(choices, key=lambda pair: abs(math.log(pair[0] * 2 ** pair[1] / 16 / wanted)))
    return mantissa, shift, wanted
