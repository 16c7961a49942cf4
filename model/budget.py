"""Integrated jitter at 4.0 GHz from simulated sensitivities and device noise, each source through the loop's own transfer.

python3 -m model.budget [--corner ss]"""

import argparse
import dataclasses
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from sim import edges, parameters, spice, tuning

from . import loop as closed_loop
from . import response

TARGET = 4.0e9
BAND = (10e3, 125e6)
# The loop-gain normalisation leaves about 10% either way, and the low end lets the most oscillator noise through.
LOWEST_GAIN = 0.9
# Half the usual 200 steps a cycle for jitter, because the fitted sensitivity moved less than it does between two
# 200-step runs with different kick schedules (doc/jitter-budget.md).
STEPS_A_CYCLE = 100

# kicks on ring3
KICKS = 24
KICK_START = 3e-9
KICK_SPACING = 6
KICK_CHARGE = 4e-15
KICK_WIDTH = 2e-12
SETTLE_PERIODS = 3
HARMONICS = 7

# frozen instants and their spectra
INSTANTS = 16
FLICKER_AT = 1e6
NODES = 5

# regulator sensitivity, taps either side of the tuned one
TAP_SPAN = 3

# The divider's and the TDC's own device noise is not simulated and is carried at its allocation.
DEVICE_ALLOWANCE = 0.5e-12

GENERATORS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


def read_raw(path):
    """Names and values of an ngspice ASCII raw file, one row a point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise edges.MeasureError(f"{path}: {error}") from None
    head = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        if len(words) != points * (count + 1):
            raise ValueError(f"{len(words)} values where {points} points of {count} variables need {points * (count + 1)}")
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise edges.MeasureError(f"{path}: not a whole ngspice ASCII raw file ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or points < 2 or not np.all(np.isfinite(table)):
        raise edges.MeasureError(f"{path}: garbled point numbers or values")
    return names, table[:, 1:]


def device_spectra(path):
    """Frequency, the total output spectrum and each device's total and flicker spectra (V/rtHz) of a noise run."""
    names, table = read_raw(path)
    columns = {name.lower(): table[:, k] for k, name in enumerate(names)}
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise edges.MeasureError(f"{path}: no frequency or onoise_spectrum")
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise edges.MeasureError(f"{path}: the frequencies do not rise")
    contributions = {name[len("onoise_"):]: values for name, values in columns.items()
                     if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name, values in contributions.items():
        owner, _, generator = name.rpartition("_")
        if generator in GENERATORS and owner in contributions:
            continue
        devices[name] = (values, contributions.get(name + "_1overf", np.zeros_like(values)))
    if not devices:
        raise edges.MeasureError(f"{path}: no device spectra; the noise run needs its points-per-summary argument")
    total = columns["onoise_spectrum"]
    summed = np.sqrt(sum(values ** 2 for values, _ in devices.values()))
    if np.any(np.abs(summed - total) > 0.02 * total + 1e-30):
        raise edges.MeasureError(f"{path}: the devices' spectra do not add up to the total")
    return frequency, total, devices


def ring_params(folder, point, codes, vreg):
    upper, lower = tuning.fine_lines(codes["word"], point.vdd)
    names = {"p_vreg": vreg, "p_band0": point.vdd * (codes["band"] & 1), "p_band1": point.vdd * (codes["band"] >> 1)}
    names |= {f"p_ft{k}": level for k, level in enumerate(upper)} | {f"p_fb{k}": level for k, level in enumerate(lower)}
    (folder / "ring.params").write_text(".param " + " ".join(f"{k}={v}" for k, v in names.items()) + "\n")
    shutil.copy(spice.ROOT / "tb" / "ring.spice", folder / "ring.spice")


def kick_times(period):
    """One kick every KICK_SPACING periods, each a KICKS-th of a period later in the cycle than the one before."""
    return KICK_START + period * (KICK_SPACING * np.arange(KICKS) + np.arange(KICKS) / KICKS)


def kick_source(times):
    """A current source that puts KICK_CHARGE into ring3 as a triangle at each time."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "ikick 0 xdco.ring3 pwl(" + " ".join(points) + ")\n"


def kick_run(point, folder, codes, vreg):
    folder = spice.prepare(folder, point)
    ring_params(folder, point, codes, vreg)
    period = 1 / TARGET
    times = kick_times(period)
    (folder / "kicks.spice").write_text(kick_source(times))
    stop = times[-1] + KICK_SPACING * period
    with open(folder / "ring.params", "a") as handle:
        handle.write(f".param p_tstop={stop * 1e9:.4f}n p_tmax={1e12 / (STEPS_A_CYCLE * TARGET * 1.1):.4f}p\n")
    shutil.copy(spice.ROOT / "tb" / "ring_kicks.sp", folder / "ring_kicks.sp")
    spice.run(folder / "ring_kicks.sp", folder, minutes=30)
    samples, nodes = edges.read_table(folder / "ring.txt", NODES)
    return times, samples, nodes


def phase_steps(edge_times, kicks, settle=SETTLE_PERIODS):
    """Shift of the edges at each kick (s, later positive) and the period, from one least-squares line with a step a kick.

    Edges within settle periods after a kick are left out, so only the lasting shift is read."""
    edge_times = np.asarray(edge_times, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(edge_times) < 4 or np.any(np.diff(edge_times) <= 0):
        raise edges.MeasureError("the phase shifts need four or more rising edges in order")
    period = float(np.median(np.diff(edge_times)))
    count = np.arange(len(edge_times))
    after = edge_times[:, None] > kicks[None, :]
    since = np.where(after, (edge_times[:, None] - kicks[None, :]) / period, np.inf).min(axis=1)
    keep = since > settle
    if np.any(after[keep].sum(axis=0) < 2) or keep[edge_times < kicks[0]].sum() < 2:
        raise edges.MeasureError("a kick has fewer than two settled edges after it, or the run has too few before the first")
    design = np.column_stack([np.ones(len(edge_times)), count, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(design, edge_times[keep], rcond=None)
    return solution[2:], solution[1]


def rising_phase(samples, wave, reference, period, level):
    """Phase (0 to 1) of a node's rising crossings against the reference node's, averaged over the run's edges."""
    own = edges.crossings(samples, wave, level)
    if len(own) < 2 or len(reference) < 2:
        raise edges.MeasureError("a ring node has too few rising edges")
    lags = [(own[np.searchsorted(own, edge)] - edge) / period for edge in reference if edge < own[-1]]
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.array(lags)))) / (2 * np.pi)) % 1.0


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a periodic least-squares fit: mean, then cosine and sine of each harmonic."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 1:
        raise edges.MeasureError(f"{len(phases)} samples are too few for {harmonics} harmonics")
    return np.linalg.lstsq(_basis(phases, harmonics), np.asarray(values, dtype=float), rcond=None)[0]


def fourier_value(coefficients, phases):
    return _basis(np.asarray(phases, dtype=float), (len(coefficients) - 1) // 2) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    return np.column_stack(columns)


def frozen_run(point, folder, codes, vreg, levels):
    """Each device's white density at the carrier and flicker coefficient (A^2/Hz, A^2) into each node, at one instant."""
    folder = spice.prepare(folder, point)
    ring_params(folder, point, codes, vreg)
    (folder / "frozen.params").write_text(".param " + " ".join(f"p_hold{k + 1}={v:.6f}" for k, v in enumerate(levels)) + "\n")
    shutil.copy(spice.ROOT / "tb" / "ring_frozen.sp", folder / "ring_frozen.sp")
    spice.run(folder / "ring_frozen.sp", folder, minutes=10)
    found = []
    for node in range(1, NODES + 1):
        frequency, _, devices = device_spectra(folder / f"node{node}.raw")
        white, flicker = {}, {}
        for name, (total, one_over_f) in devices.items():
            thermal = np.sqrt(np.maximum(total ** 2 - one_over_f ** 2, 0.0))
            white[name] = float(np.exp(np.interp(np.log(TARGET), np.log(frequency), np.log(thermal ** 2 + 1e-300))))
            flicker[name] = float(np.interp(np.log(FLICKER_AT), np.log(frequency), one_over_f ** 2 * frequency))
        found.append((white, flicker))
    return found


def ring_noise(isf, delays, instants):
    """White level and flicker coefficient of the ring's fractional-frequency noise, S_y(f) = white + flicker / f.

    isf gives the edge shift a coulomb (s/C) against phase for ring3, and node k's is the same curve moved by its
    delay. White noise counts through the mean of h^2 S, flicker through the square of the mean of h sqrt(S), for
    each device on its own."""
    phases = np.arange(len(instants)) / len(instants)
    white = 0.0
    flicker = 0.0
    for node in range(NODES):
        h = fourier_value(isf, phases - (delays[node] - delays[2]))
        names = set().union(*(instants[i][node][0] for i in range(len(instants))))
        for name in names:
            w = np.array([instants[i][node][0].get(name, 0.0) for i in range(len(instants))])
            a = np.array([instants[i][node][1].get(name, 0.0) for i in range(len(instants))])
            white += float(np.mean(h ** 2 * w))
            flicker += float(np.mean(h * np.sqrt(a))) ** 2
    return white, flicker


def time_error(white, flicker, f):
    """Free-running time-error density (s^2/Hz) of fractional-frequency noise white + flicker / f."""
    f = np.asarray(f, dtype=float)
    return (white + flicker / f) / (2 * np.pi * f) ** 2


def rms(f, density, transfer):
    """Root of the density times |transfer|^2, integrated over f."""
    return float(np.sqrt(np.trapezoid(np.asarray(density) * np.abs(transfer) ** 2, f)))


def quantisation(loop, f):
    """Time-error densities (s^2/Hz) of the TDC's step and of the fine word's first-order sigma-delta, before the loop.

    The sigma-delta's error e(n) - e(n-1) in fine LSBs, once integrated by the oscillator, leaves e(n) of white time
    error with a fine LSB's worth of time a reference period, spread by the fine gates' lag."""
    nyquist = loop.f_ref / 2
    tdc = np.full_like(f, loop.tdc_step ** 2 / 12 / nyquist)
    lsb_time = abs(loop.dco_gain) / loop.f_out / loop.f_ref
    z = np.exp(2j * np.pi * f / loop.f_ref)
    fine = lsb_time ** 2 / 12 / nyquist * np.abs(response.lag(loop, z)) ** 2
    return tdc, fine


def vreg_run(point, folder, codes, vreg):
    folder = spice.prepare(folder, point)
    ring_params(folder, point, codes, vreg)
    select = ["sel_tap" if k == codes["tap"] else "vss" for k in range(128)]
    rows = [" ".join(select[k:k + 16]) for k in range(0, 128, 16)]
    (folder / "ladder.spice").write_text("xladder " + "\n+ ".join(rows) + "\n+ bypass vref vdd_ladder vss lovat_ladder\n")
    shutil.copy(spice.ROOT / "tb" / "vreg_noise.sp", folder / "vreg_noise.sp")
    spice.run(folder / "vreg_noise.sp", folder, minutes=10)
    frequency, _, devices = device_spectra(folder / "vreg.raw")
    # The held DCO's devices are left out, its ballast above all, because in lock the ring runs and its noise is the ring term's.
    kept = {name: total for name, (total, _) in devices.items() if ".xdco." not in name}
    return frequency, sum(total ** 2 for total in kept.values())


def vreg_gain(point, folder, codes):
    """DCO sensitivity to vreg (Hz/V) from tuning runs a few taps either side of the tuned one."""
    low, high = max(codes["tap"] - TAP_SPAN, 0), min(codes["tap"] + TAP_SPAN, 127)
    # one after the other, since the kick run goes on beside them
    runs = [tuning.tune_point(point, Path(folder) / f"t{tap}", codes["band"], tap, codes["word"], 1.1 * TARGET) for tap in (low, high)]
    if runs[1]["vreg"] - runs[0]["vreg"] < 1e-3:
        raise spice.SimError(f"vreg moved {1e3 * (runs[1]['vreg'] - runs[0]['vreg']):.2f} mV from tap {low} to {high}")
    return (runs[1]["f"] - runs[0]["f"]) / (runs[1]["vreg"] - runs[0]["vreg"])


def estimate(point, folder, loop, codes=None):
    """Jitter sources and their total in ps rms at the corner, for the measured loop at its lowest normalised gain.

    codes is the tuning for 4.0 GHz from sim.tuning.tune (band, tap, word, vreg); it is found here when not given."""
    folder = Path(folder)
    started = tuning.cpu_seconds()
    if codes is None:
        codes = tuning.tune(point, folder / "tune", TARGET)
    lowest = dataclasses.replace(loop, kp=loop.kp * LOWEST_GAIN)
    vreg = codes["vreg"]

    def regulator():
        return vreg_gain(point, folder / "vreg_gain", codes), vreg_run(point, folder / "vreg_noise", codes, vreg)

    (kicks, samples, nodes), (kv, (fv, sv)) = tuning.parallel([lambda: kick_run(point, folder / "kicks", codes, vreg), regulator])

    # impulse sensitivity of ring3 against the phase of ring1's rising edge
    level = vreg / 2
    rising = edges.crossings(samples, nodes[0], level)
    rising = rising[rising > tuning.TUNE_START]
    shifts, period = phase_steps(rising, kicks)
    before = np.searchsorted(rising, kicks) - 1
    if np.any(before < 1):
        raise edges.MeasureError("a kick came before the ring's second rising edge")
    kick_phase = ((kicks - rising[before]) / period) % 1.0
    isf_samples = shifts / KICK_CHARGE
    isf = fourier_fit(kick_phase, isf_samples)
    delays = [rising_phase(samples, wave, rising, period, level) for wave in nodes]

    # device noise at instants of the last whole period before the first kick
    first = rising[before[0] - 1]
    instants = first + period * np.arange(INSTANTS) / INSTANTS
    levels = [[float(np.interp(t, samples, wave)) for wave in nodes] for t in instants]
    frozen = tuning.parallel([lambda k=k: frozen_run(point, folder / f"frozen{k:02d}", codes, vreg, levels[k])
                              for k in range(INSTANTS)])
    white, flicker = ring_noise(isf, delays, frozen)

    f = np.geomspace(*BAND, 2000)
    error = response.error_transfer(lowest, f)
    jitter = response.jitter_transfer(lowest, f)
    free = {"ring": time_error(white, flicker, f),
            "vreg": (kv / lowest.f_out) ** 2 * np.exp(np.interp(np.log(f), np.log(fv), np.log(sv))) / (2 * np.pi * f) ** 2}
    free["tdc"], free["fine"] = quantisation(lowest, f)
    transfer = {"ring": error, "vreg": error, "tdc": jitter, "fine": error}
    sources = {name: rms(f, free[name], transfer[name]) * 1e12 for name in free}
    sources["devices"] = DEVICE_ALLOWANCE * 1e12
    return {"sources": sources, "jitter_ps": math.sqrt(sum(value ** 2 for value in sources.values())),
            "cpu_s": tuning.cpu_seconds() - started,
            "detail": {"frequency": f, "free": free, "closed": {name: free[name] * np.abs(transfer[name]) ** 2 for name in free},
                       "ring_f": 1 / period, "white": white, "flicker": flicker, "isf": isf, "kick_phase": kick_phase,
                       "isf_samples": isf_samples, "delays": delays, "kv": kv, "vreg_f": fv, "vreg_density": sv,
                       "codes": {key: codes[key] for key in ("band", "tap", "word", "vreg")}, "loop": lowest}}


def phase_noise(f0, density):
    """Single-sideband phase noise (dBc/Hz) of a time-error density (s^2/Hz) at carrier f0."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(density) / 2)


def lines(point, result):
    """The printed account of an estimate, ending in its figures."""
    detail, sources = result["detail"], result["sources"]
    codes, loop = detail["codes"], detail["loop"]
    at_1mhz = phase_noise(TARGET, time_error(detail["white"], detail["flicker"], 1e6))
    vreg_at = lambda f: math.sqrt(float(np.exp(np.interp(math.log(f), np.log(detail["vreg_f"]), np.log(detail["vreg_density"]))))) * 1e9
    return [
        f"jitter at {TARGET / 1e9:.1f} GHz, corner {point.name}, {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz: an estimate from "
        "simulated sensitivities and device noise, because ngspice's devices are silent in a transient and it has no "
        "periodic noise analysis",
        f"loop at its lowest normalised gain: Kp {loop.kp:.4f} fine LSBs a TDC LSB ({LOWEST_GAIN:g} of the measured), "
        f"{abs(loop.dco_gain) / 1e6:.3f} MHz a fine LSB, TDC step {loop.tdc_step * 1e12:.2f} ps, bandwidth "
        f"{response.bandwidth(loop) / 1e6:.2f} MHz, peaking {response.peaking_db(loop):.2f} dB",
        f"codes band {codes['band']}, tap {codes['tap']}, fine word {codes['word']}; the ring runs at {detail['ring_f'] / 1e9:.4f} GHz "
        f"on a stiff vreg of {codes['vreg']:.4f} V",
        f"ring: .noise of its devices at {INSTANTS} frozen instants of one period and the impulse sensitivity of ring3 from "
        f"{KICKS} kicks of {KICK_CHARGE * 1e15:g} fC; free-running {at_1mhz:.1f} dBc/Hz at 1 MHz, flicker corner "
        f"{detail['flicker'] / detail['white'] / 1e6:.2f} MHz",
        f"vreg: .noise of the ladder and LDO with the held DCO as the load, {vreg_at(1e5):.1f} nV/rtHz at 100 kHz and "
        f"{vreg_at(1e6):.2f} at 1 MHz; the DCO moves {detail['kv'] / 1e9:.3f} GHz a volt of vreg (tuning runs "
        f"{TAP_SPAN} taps either side)",
        "tdc: step^2/12 through the jitter transfer; fine: the first-order sigma-delta's error on the fine LSB through "
        "the error transfer",
        f"devices: the divider's and the TDC's own device noise is not simulated and is carried at "
        f"{DEVICE_ALLOWANCE * 1e12:g} ps",
        *(f"jitter_{name}_ps = {value:.3f}" for name, value in sources.items()),
        f"jitter_ps = {result['jitter_ps']:.3f}",
    ]


def plot(point, result, target, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    detail = result["detail"]
    f = detail["frequency"]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, density in detail["closed"].items():
        axes.semilogx(f, phase_noise(TARGET, density), label=f"{name}, {result['sources'][name]:.2f} ps")
    axes.semilogx(f, phase_noise(TARGET, sum(detail["closed"].values())), color="black", label="sum of the four")
    axes.semilogx(f, phase_noise(TARGET, detail["free"]["ring"]), color="grey", linestyle="--", label="ring, free running")
    axes.set_xlim(*BAND)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {point.name}, lowest normalised loop gain (model estimate)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, f"made by {command}; estimate from device noise and simulated sensitivities", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--plot", default=None, help="PNG of the phase noise by source")
    args = parser.parse_args(argv)
    point = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "budget" / point.name)
    started = tuning.cpu_seconds()
    try:
        codes = tuning.tune(point, folder / "tune", TARGET)
        step = parameters.tdc_step(point, folder / "tdc")
        mantissa, shift, _ = closed_loop.proportional_gain(step, codes["gain"], TARGET)
        # the fine gates' RC follows the corner's resistors and capacitors
        measured = response.Loop(f_out=TARGET, ndiv=closed_loop.N, dco_gain=abs(codes["gain"]), tdc_step=step,
                                 kp=mantissa * 2 ** shift / 16, fine_tau=response.Loop.fine_tau * point.rfac * point.cfac)
        result = estimate(point, folder, measured, codes)
    except (spice.SimError, edges.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tuning and TDC bench on transistors: band {codes['band']}, tap {codes['tap']}, fine word {codes['word']}, "
          f"TDC step {step * 1e12:.2f} ps, Kp {mantissa}x2^{shift}/16")
    print("\n".join(lines(point, result)))
    print(f"the estimate's own runs took {result['cpu_s']:.1f} CPU-seconds, the tuning and the TDC bench the rest")
    if args.plot:
        plot(point, result, args.plot, f"python -m model.budget --corner {point.name} --plot {args.plot}")
    print(f"cpu_s = {tuning.cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
