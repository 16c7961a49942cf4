"""Temperature ramp from -40 to 125 C in 200 us on the model, from one parameter file a temperature. The loop starts
cold at -40 C, so the ratio is calibrated once there."""

from pathlib import Path

from . import loop, params
from .logic_bench import COLD_LOCK_US, REGISTERS
from .run import N, ModelError, shared_build, simulate

TEMPS = (-40, 25, 125)
RAMP_US = 200
# The model's build costs about 55 CPU-s, as much as a temperature's transistor runs, and the ramp passes every
# figure as a plusarg, so the binary is kept by the content of its sources and shared by the ramp's runs.


def ramp(files, out, binary=None):
    """The ramp's figures. Codes and Kp come from the coldest file, where the loop locks."""
    tables = params.read_all(files)
    temps = [table["temp_c"] for table in tables]
    if temps[0] > TEMPS[0] or temps[-1] < TEMPS[-1]:
        raise ModelError(f"the parameter files span {temps[0]:g} to {temps[-1]:g} C, not {TEMPS[0]} to {TEMPS[-1]} C")
    cold = tables[0]
    target = N * cold["f_ref"]
    band, tap, fine = params.codes(cold, target)
    gain = params.frequency(cold, band, tap, fine) * cold["dco_fine_rel"]
    mantissa, shift, _ = loop.proportional_gain(cold["tdc_step"], gain, target)
    options = dict(REGISTERS, band=band, tap=tap, fine=fine, kp_mant=mantissa, kp_shift=shift, start_c=TEMPS[0],
                   end_c=TEMPS[-1], ramp_us=RAMP_US, limit_us=COLD_LOCK_US, stop_us=COLD_LOCK_US + RAMP_US + 100)
    figures = simulate(binary or shared_build()[0], files, "temperature_ramp", Path(out) / "ramp", options, allow_assertions=True)
    if "handovers" not in figures:
        raise ModelError(f"the loop did not lock at {TEMPS[0]} C within {COLD_LOCK_US} us, so the ramp did not run")
    return figures, (band, tap, fine), (mantissa, shift)
