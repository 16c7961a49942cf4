"""Builds the loop model in Verilator and runs one of its cases.

python -m model.run --params FILE [--params FILE ...] --out DIR [--case phase_step|preset_lock]"""

import argparse
import fcntl
import hashlib
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from sim import edges
from sim.tuning import cpu_seconds

from . import loop, params

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BINARIES = ROOT / "build" / "model"
COMPLETE = "lovat_model_complete"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.M)
PHASE_STEP = 60e-12
PHASE_STEP_CYCLES = 63
N = 16
# Track start from preset codes: the first divided edge after the restart lands this far from the reference,
# with the oscillator this share above and below its preset, and the run is judged as the specification's lock
PRESET_LANDINGS = (60e-12, -60e-12)
PRESET_OFFSETS = (1e-3, -1e-3)
LOCK_WINDOW = 20e-12
LOCK_BY = 160e-9
RECORD_NS = 1000
LANDING_TOLERANCE = 2e-12


class ModelError(RuntimeError):
    """A model build or run that gave no trustworthy result."""


def sources():
    """The parameter package first, then the logic's RTL and the model. The d_cosim wrapper stays out."""
    logic = sorted(path for path in (ROOT / "rtl").glob("lovat_*.sv") if path.name != "lovat_cosim.sv")
    blocks = sorted(MODEL.glob("lovat_*_model.sv"))
    return [MODEL / "lovat_params.sv", *logic, *blocks, MODEL / "lovat_model.sv", MODEL / "lovat_model_tb.sv"]


def build(out):
    """Verilator binary of the model's testbench in out/obj. Returns its path."""
    work = Path(out).resolve() / "obj"
    work.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "--top-module", "lovat_model_tb", "-Mdir", str(work), "-o", "lovat_model", *map(str, sources())]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("verilator is not on the PATH, so the model can't be built") from None
    (Path(out) / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "%Error" in line]
        raise ModelError("the model's build failed: " + ("; ".join(errors[:5]) or f"see {out}/build.log"))
    return work / "lovat_model"


def shared_build():
    """The model's binary for the sources as they stand, built once for each content of them, of this file, which
    holds the build command, and of the Verilator version, and shared by every bench of a run (the blocks, loop, ramp
    and logic benches build the same model). Returns its path and whether it was built now."""
    try:
        version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise ModelError("verilator is not on the PATH, so the model can't be built") from None
    key = hashlib.sha256(version.encode())
    for path in (Path(__file__), *sources()):
        key.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    folder = BINARIES / key.hexdigest()[:16]
    binary = folder / "obj" / "lovat_model"
    if binary.is_file():
        return binary, False

    # Benches that start together wait here for the first one's build
    BINARIES.mkdir(parents=True, exist_ok=True)
    with open(BINARIES / f"{folder.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file():
            return binary, False
        return _build_into(folder, binary), True


def _build_into(folder, binary):

    # Build aside and rename into place, so that a run at another corner never sees a half-built folder. Where
    # two runs build at once, the first rename wins and the other run drops its own build.
    scratch = Path(tempfile.mkdtemp(prefix="building-", dir=BINARIES))
    try:
        build(scratch)
        scratch.rename(folder)
    except OSError:
        if not binary.is_file():
            raise
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)
    return binary


def simulate(binary, files, case, out, options=None, allow_assertions=False):
    """One case in its own folder. Returns its printed figures; a run that stops early fails, and so does one that
    breaks an assertion unless the caller judges them."""
    tables = params.read_all(files)
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for k, table in enumerate(tables):
        written.append(folder / f"params{k}.txt")
        params.write(written[-1], table)
    arguments = [f"+params{k}={path}" for k, path in enumerate(written)] + [f"+case={case}", f"+errors={folder / 'errors.txt'}"]
    arguments += [f"+{name}={value}" for name, value in (options or {}).items()]
    try:
        done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{case}: the model binary {binary} can't be run: {error.strerror}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    stated = [line[len("error: "):] for line in log.splitlines() if line.startswith("error: ")]
    if stated:
        raise ModelError(f"{case}: {stated[0]}")
    if done.returncode != 0 or COMPLETE not in log:
        raise ModelError(f"{case}: the simulation did not finish (exit {done.returncode}, see {folder / 'run.log'})")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if "assertions" not in figures:
        raise ModelError(f"{case}: the run gave no assertion count (see {folder / 'run.log'})")
    if figures["assertions"] != 0 and not allow_assertions:
        raise ModelError(f"{case}: {int(figures.get('assertions', 0))} assertions failed (see {folder / 'run.log'})")
    return figures


def read_errors(path):
    """Reference edge times and phase errors (s) that the model wrote, one reference cycle a row."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ModelError(f"{path}: expected two columns of two or more rows, found {data.shape}")
    return data[:, 0], data[:, 1]


def lock_figures(times, errors, start, window=LOCK_WINDOW, by=LOCK_BY):
    """Lock time from start (the first edge after the last error outside window, inf if the last one is) and the
    largest error from start + by to the end of the record."""
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise ModelError("a reference edge of the record had no divided edge within half a period")
    try:
        return edges.lock_time(times, errors, window, start), edges.worst_error(times, errors, start + by)
    except edges.MeasureError as error:
        raise ModelError(f"the record can't be judged: {error}") from None


def preset_codes(table, codes=None, kp=None):
    """Codes for 16 x f_ref, the fine gain there (Hz a fine LSB, signed) and Kp (mantissa, shift) from model.loop."""
    target = N * table["f_ref"]
    band, tap, fine = codes or params.codes(table, target)
    gain = params.frequency(table, band, tap, fine) * table["dco_fine_rel"]
    mantissa, shift = (kp or loop.proportional_gain(table["tdc_step"], gain, target))[:2]
    return (band, tap, fine), gain, (mantissa, shift)


def offset_table(table, share):
    """The table with every band of the oscillator share faster at every vreg."""
    moved = dict(table)
    for band in range(params.BANDS):
        for order in range(3):
            moved[f"dco_b{band}_a{order}"] *= 1 + share
    return moved


def phase_step(files, out, codes=None, kp=None, binary=None):
    """The 60 ps phase step from lock at N = 16. codes (band, tap, fine) default to those for 16 x f_ref, and kp
    (mantissa, shift) to model.loop's choice for them. Errors are t_div - t_ref, one a reference cycle from the step."""
    table = params.read_all(files)[0]
    (band, tap, fine), gain, (mantissa, shift) = preset_codes(table, codes, kp)
    binary = binary or shared_build()[0]
    # The whole fine range is the inner window, so no handover moves the tap during the step, and with no gain step
    # the norm stays at 64, as the linear response takes it.
    options = {"track_start": 1, "band": band, "tap": tap, "fine": fine, "kp_mant": mantissa, "kp_shift": shift, "ndiv": N,
               "window_low": 0, "window_high": 127, "norm_enable": 0, "step_fs": round(PHASE_STEP * 1e15),
               "cycles": PHASE_STEP_CYCLES, "limit_us": 40, "stop_us": 80}
    figures = simulate(binary, files, "phase_step", Path(out) / "phase_step", options)
    if figures.get("locked") != 1:
        raise ModelError("phase_step: the loop did not lock at the preset codes before the step")
    if figures.get("unpaired", 1) != 0:
        raise ModelError("phase_step: a reference edge had no divided edge within half a period")
    times, errors = read_errors(Path(out) / "phase_step" / "errors.txt")
    return {"times": times, "errors": errors, "codes": (band, tap, fine), "kp": (mantissa, shift), "gain": gain,
            "binary": binary}


def preset_lock(file, out, codes=None, kp=None, binary=None):
    """Track start at N = 16 from the codes for 16 x f_ref with the oscillator 0.1% above and below them, and the
    first divided edge after the restart 60 ps late and early. Lock time and the largest error from 160 ns on count
    from that edge, over RECORD_NS from the restart. Returns each run's figures and the worst of them."""
    table = params.read(file)
    codes, gain, kp = preset_codes(table, codes, kp)
    binary = binary or shared_build()[0]
    options = {"track_start": 1, "band": codes[0], "tap": codes[1], "fine": codes[2], "kp_mant": kp[0], "kp_shift": kp[1],
               "ndiv": N, "record_ns": RECORD_NS, "stop_us": 10}
    runs = []
    for share in PRESET_OFFSETS:
        for landing in PRESET_LANDINGS:
            folder = Path(out) / f"preset_{share * 100:+.1f}pct_{landing * 1e12:+.0f}ps"
            folder.mkdir(parents=True, exist_ok=True)
            params.write(folder / "offset.params", offset_table(table, share))
            figures = simulate(binary, [folder / "offset.params"], "track_start", folder,
                               dict(options, landing_fs=round(landing * 1e15)))
            times, errors = read_errors(folder / "errors.txt")
            if abs(errors[0] - landing) > LANDING_TOLERANCE:
                raise ModelError(f"{folder.name}: the restart landed at {errors[0] * 1e12:.1f} ps, not {landing * 1e12:.0f}")
            lock, worst = lock_figures(times, errors, times[0])
            runs.append({"share": share, "landing": landing, "lock": lock, "worst": worst, "errors": errors,
                         "record": times[-1] - times[0]})
    return {"runs": runs, "lock": max(run["lock"] for run in runs), "worst": max(run["worst"] for run in runs),
            "codes": codes, "kp": kp, "gain": gain}


def preset_lines(found):
    """Report lines of preset_lock, one a run, then the worst as figures. A run still outside the window at its end
    gives its record's length as the lock time."""
    band, tap, fine = found["codes"]
    lines = [f"model from preset codes at N = {N} (band {band}, tap {tap}, fine word {fine}, Kp {found['kp'][0]}x2^"
             f"{found['kp'][1]}/16), track start, first divided edge after the restart moved to +-60 ps"]
    worst_lock = 0.0
    for run in found["runs"]:
        lock = run["lock"] if np.isfinite(run["lock"]) else run["record"]
        worst_lock = max(worst_lock, lock)
        state = f"within 20 ps from {lock * 1e9:.1f} ns" if np.isfinite(run["lock"]) else "still outside 20 ps at the end"
        lines.append(f"  oscillator {run['share'] * 100:+.1f}%, landing {run['landing'] * 1e12:+.0f} ps: {state}, largest "
                     f"error from {LOCK_BY * 1e9:.0f} ns to {run['record'] * 1e9:.0f} ns {run['worst'] * 1e12:.2f} ps")
    lines.append(f"preset_lock_ns = {worst_lock * 1e9:.3f}")
    lines.append(f"preset_lock_err_ps = {found['worst'] * 1e12:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", action="append", required=True, help="parameter file; several for a temperature range")
    parser.add_argument("--out", required=True)
    parser.add_argument("--case", choices=["phase_step", "preset_lock"], default="phase_step")
    args = parser.parse_args(argv)
    started = cpu_seconds()
    try:
        if args.case == "preset_lock":
            found = preset_lock(args.params[0], args.out)
        else:
            found = phase_step(args.params, args.out)
    except (ModelError, params.ParamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.case == "preset_lock":
        for line in preset_lines(found):
            print(line)
        print(f"cpu_s = {cpu_seconds() - started:.1f}")
        return 0
    band, tap, fine = found["codes"]
    print(f"model phase step of {PHASE_STEP * 1e12:.0f} ps from lock at N = {N}: band {band}, tap {tap}, fine word {fine}, "
          f"{found['gain'] / 1e6:.3f} MHz a fine LSB, Kp {found['kp'][0]}x2^{found['kp'][1]}/16; errors per reference cycle in "
          f"{Path(args.out) / 'phase_step' / 'errors.txt'}")
    print("errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in found["errors"]))
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
