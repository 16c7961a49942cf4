"""The loop's figures as the logic builds them, and the Kp that the benches and the model choose from them."""

import math
import re

from sim import spice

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


RESET_LOOP = re.compile(r"localparam\s+logic\s*\[31:0\]\s*LOOP_RESET\s*=\s*32'h([0-9a-fA-F_]{8,9})\s*;")


def reset_kp(source=None):
    """Kp (mantissa, shift) of the LOOP register's reset value, read from the register block's RTL."""
    source = source or spice.ROOT / "rtl" / "lovat_regs.sv"
    try:
        text = source.read_text()
    except OSError as error:
        raise spice.SimError(f"{source} can't be read: {error.strerror}") from None
    found = RESET_LOOP.findall(text)
    if len(found) != 1:
        raise spice.SimError(f"{source} gives LOOP_RESET {len(found)} times where one was expected")
    word = int(found[0].replace("_", ""), 16)
    mantissa, shift = word & 0x7, word >> 4 & 0x7
    if mantissa == 0:
        raise spice.SimError(f"{source}: LOOP_RESET has a Kp mantissa of 0")
    return mantissa, shift
