"""Temperature ramp from -40 to 125 C in 200 us on the model, with block figures measured on transistors at -40, 25 and
125 C at the bench's supply. The loop starts cold at -40 C, so the ratio is calibrated once there.

python -m model.ramp [--params FILE --params FILE --params FILE] [--out DIR]"""

import argparse
import os
import sys
from pathlib import Path

from sim import loop, spice
from sim.tuning import cpu_seconds

from . import params
from .logic_bench import COLD_LOCK_US, REGISTERS
from .run import N, ROOT, ModelError, build, simulate

TEMPS = (-40, 25, 125)
RAMP_US = 200


def measured_files(point, folder):
    """One parameter file a temperature, from the blocks bench's transistor runs at the corner's process and supply."""
    try:
        from sim.blocks import model_parameters
    except ImportError:
        raise ModelError("sim.blocks has no model_parameters(point, folder), so the block figures at -40, 25 and 125 C "
                         "can't be measured here") from None
    return [model_parameters(spice.corner(point.name, vdd=point.vdd, temp=temp), folder / f"blocks_{temp}c") for temp in TEMPS]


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
    figures = simulate(binary or build(out), files, "temperature_ramp", Path(out) / "ramp", options, allow_assertions=True)
    if "handovers" not in figures:
        raise ModelError(f"the loop did not lock at {TEMPS[0]} C within {COLD_LOCK_US} us, so the ramp did not run")
    return figures, (band, tap, fine), (mantissa, shift)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", help="parameter file; three, at -40, 25 and 125 C")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ramp" / f"{point.name}_{point.vdd:g}v")
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    try:
        files = args.params or measured_files(point, folder)
        figures, codes, kp = ramp(files, folder)
    except (ModelError, params.ParamError, spice.SimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    source = "the given files" if args.params else f"transistor runs at {point.process}, {point.vdd:g} V"
    print(f"model ramp from {TEMPS[0]} to {TEMPS[-1]} C in {RAMP_US} us, blocks from {source}; cold start at {TEMPS[0]} C "
          f"from band {codes[0]}, tap {codes[1]}, fine {codes[2]}, Kp {kp[0]}x2^{kp[1]}/16; "
          f"{int(figures['handovers'])} handovers, lock fell {int(figures['lock_falls'])} times")
    print(f"slips = {int(figures['slips'])}")
    print(f"phase_err_ps = {figures['phase_err_ps']:.2f}")
    if figures["handovers"] > 0:
        print(f"handover_step_pct = {figures['handover_step_pct']:.4f}")
    else:
        print("no handover took place, so no handover step can be given")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
