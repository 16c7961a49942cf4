"""Temperature ramp from -40 to 125 C in 200 us on the model, with block figures measured on transistors at the
bench's process and supply. The loop starts cold at -40 C, so the ratio is calibrated once there.

The ramp runs again from a track start at every tap of the cold band that holds 4.0 GHz within the fine range,
because where the fine word sits when the drift turns decides whether a first step comes late.

At -40 C the runs probe every band at tap 64 as the band SAR does and measure the curve of the band that it takes
(taps 0, 64 and 127). At -40, 25, 75 and 125 C they measure that band's curve, the fine gain and lag at 4.0 GHz's tap,
the ladder's levels, drift and pole, and the LDO's offset and settling. The other bands, which the loop uses only if
it searches again, are the cold fits moved with the loop's band. The TDC, the divider's restart window and its count
at 1.2 times the fastest run, and the ladder's release after a tap step up are measured once, at the bench's own
temperature, and held over the ramp.

python -m bench.ramp [--corner tt] [--vdd 0.665] [--params FILE --params FILE --params FILE] [--out DIR]"""

import argparse
import os
import sys
from pathlib import Path

from model import params
from model.ramp import RAMP_US, TEMPS, ramp, track_starts
from model.run import N, ROOT, ModelError, shared_build
from sim import edges, parameters, spice
from sim.tuning import cpu_seconds, parallel

from . import blocks


def measured_files(point, folder, part):
    """One parameter file a temperature, from transistor runs at the corner's process and supply. The band that
    the search takes at -40 C is measured as a curve at every temperature. part records each stage's CPU time."""
    at = lambda temp: spice.corner(point.name, vdd=point.vdd, temp=temp)
    cold_folder = folder / f"blocks_{TEMPS[0]}c"
    cold, reference, reach = part(f"blocks at {TEMPS[0]} C", lambda: blocks.temperature_values(at(TEMPS[0]), cold_folder))
    held = part(f"TDC, divider and ladder release at {point.temp:g} C",
                lambda: blocks.held_values(point, *parallel(blocks.held_jobs(point, folder / "held", reach))))
    cold_folder.mkdir(parents=True, exist_ok=True)
    files = [parameters.write(cold_folder / "lovat.params", cold | held)]
    taken = params.codes(params.read(files[0]), N * cold["f_ref"])[0]
    if taken != reference["band"]:
        raise ModelError(f"the model's band SAR takes band {taken} at {TEMPS[0]} C, where the transistor probes took "
                         f"band {reference['band']}, whose curve alone is measured at every temperature")
    for temp in TEMPS[1:]:
        files.append(part(f"blocks at {temp} C", lambda temp=temp: blocks.model_parameters(
            at(temp), folder / f"blocks_{temp}c", held=held, reference=reference)))
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", help="parameter file; one at each of -40, 25, 75 and 125 C")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    point = spice.corner(args.corner, vdd=args.vdd)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ramp" / f"{point.name}_{point.vdd:g}v")
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    part = blocks.Parts()
    try:
        files = args.params or measured_files(point, folder, part)
        binary, built = part("model build", shared_build)
        figures, codes, kp = part("model ramp", lambda: ramp(files, folder, binary))
        starts = part("model ramps from track starts",
                      lambda: [ramp(files, folder, binary, start) for start in track_starts(files)])
    except (ModelError, params.ParamError, spice.SimError, edges.MeasureError) as error:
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
    print(f"the same ramp from track starts at {TEMPS[0]} C, one at every tap of band {codes[0]} that holds 4.0 GHz "
          f"within the fine range, ratio calibrated after the first lock:")
    for found, (band, tap, fine), _ in starts:
        print(f"  band {band}, tap {tap}, fine {fine}: {int(found['handovers'])} handovers, {int(found['slips'])} slips, "
              f"phase error {found['phase_err_ps']:.2f} ps, handover step {found.get('handover_step_pct', 0.0):.4f}%, "
              f"lock fell {int(found['lock_falls'])} times")
    print(f"start_slips = {max(int(found['slips']) for found, _, _ in starts)}")
    print(f"start_phase_err_ps = {max(found['phase_err_ps'] for found, _, _ in starts):.2f}")
    print(f"model binary {'built' if built else 'reused'}: {binary}")
    for name, seconds in part.seconds.items():
        print(f"{name}: {seconds:.1f} CPU-s")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
