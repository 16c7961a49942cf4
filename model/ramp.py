"""Temperature ramp from -40 to 125 C in 200 us on the model, from one parameter file a temperature. The loop starts
cold at -40 C, so the ratio is calibrated once there."""

from pathlib import Path

from . import loop, params
from .logic_bench import COLD_LOCK_US, REGISTERS
from .run import N, ModelError, shared_build, simulate

# The ring's drift at 4.0 GHz's tap turns near 75 C at 0.735 V, which a line from 25 to 125 C would miss.
TEMPS = (-40, 25, 75, 125)
RAMP_US = 200
# The model's build costs about 55 CPU-s, as much as a temperature's transistor runs, and the ramp passes every
# figure as a plusarg, so the binary is kept by the content of its sources and shared by the ramp's runs.


def cold_table(files):
    tables = params.read_all(files)
    temps = [table["temp_c"] for table in tables]
    if temps[0] > TEMPS[0] or temps[-1] < TEMPS[-1]:
        raise ModelError(f"the parameter files span {temps[0]:g} to {temps[-1]:g} C, not {TEMPS[0]} to {TEMPS[-1]} C")
    return tables[0]


def ramp(files, out, binary=None, start=None):
    """The ramp's figures. Codes and Kp come from the coldest file, where the loop locks: by a cold start and its
    search, or by a track start from start (band, tap, fine) when given."""
    cold = cold_table(files)
    target = N * cold["f_ref"]
    band, tap, fine = start or params.codes(cold, target)
    gain = params.frequency(cold, band, tap, fine) * cold["dco_fine_rel"]
    mantissa, shift, _ = loop.proportional_gain(cold["tdc_step"], gain, target)
    options = dict(REGISTERS, band=band, tap=tap, fine=fine, kp_mant=mantissa, kp_shift=shift, start_c=TEMPS[0],
                   end_c=TEMPS[-1], ramp_us=RAMP_US, limit_us=COLD_LOCK_US, stop_us=COLD_LOCK_US + RAMP_US + 100,
                   track_start=int(start is not None))
    folder = Path(out) / ("ramp" if start is None else f"ramp_b{band}_t{tap}")
    figures = simulate(binary or shared_build()[0], files, "temperature_ramp", folder, options, allow_assertions=True)
    if "handovers" not in figures:
        raise ModelError(f"the loop did not lock at {TEMPS[0]} C within {COLD_LOCK_US} us, so the ramp did not run")
    return figures, (band, tap, fine), (mantissa, shift)


def track_starts(files, window=(0, 127)):
    """Codes for a track start at 4.0 GHz at the coldest temperature, one for every tap of the band that the search
    takes whose fine word for it lies in window. Where the fine word sits when the drift turns decides whether the
    first step in a direction comes late in the ramp, and these starts cover that."""
    cold = cold_table(files)
    target = N * cold["f_ref"]
    band, _, _ = params.codes(cold, target)
    starts = []
    for tap in range(128):
        fine = round(64 + (target / params.frequency(cold, band, tap, 64) - 1) / cold["dco_fine_rel"])
        if window[0] <= fine <= window[1]:
            starts.append((band, tap, fine))
    if not starts:
        raise ModelError(f"no tap of band {band} holds {target / 1e9:.1f} GHz with a fine word from {window[0]} to {window[1]}")
    return starts
