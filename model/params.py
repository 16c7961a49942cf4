"""The model's parameter file: reading, checking and the steady-state codes for a frequency."""

import math
from pathlib import Path

BANDS = 4
KEYS = ["corner", "vdd", "temp_c", "f_ref", "ladder_v0", "ladder_v_step", "ladder_tau", "ladder_drift_v",
        "ladder_release_v", "ldo_offset", "ldo_tau"] + [f"dco_b{band}_a{k}" for band in range(BANDS) for k in range(3)] + [
        "dco_fine_rel", "dco_fine_tau", "div_fmax", "div_restart_early", "div_restart_late", "tdc_step", "tdc_zero",
        "tdc_range", "tdc_paired"]
# The DCO's fit is taken about this vreg.
VREG_CENTRE = 0.45


class ParamError(ValueError):
    """A parameter file that the model can't take."""


def read(path):
    """{key: value} of one file, every value a float but the corner's name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(f"parameter file {path} can't be read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ParamError(f"{path}:{number}: expected 'name value', found {line.strip()!r}")
        name, value = words
        if name not in KEYS:
            raise ParamError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise ParamError(f"{path}:{number}: {name} is given twice")
        if name != "corner":
            try:
                value = float(value)
            except ValueError:
                raise ParamError(f"{path}:{number}: {value!r} is not a number") from None
            if not math.isfinite(value):
                raise ParamError(f"{path}:{number}: {name} is {value}")
        found[name] = value
    missing = [name for name in KEYS if name not in found]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    return found


def read_all(paths):
    """Files in rising temperature, as the model wants them. Two files at one temperature fail."""
    tables = sorted((read(path) for path in paths), key=lambda table: table["temp_c"])
    if not tables:
        raise ParamError("no parameter file given")
    temps = [table["temp_c"] for table in tables]
    if len(set(temps)) != len(temps):
        raise ParamError(f"two parameter files share a temperature ({', '.join(f'{t:g}' for t in temps)} C)")
    return tables


def write(path, table):
    Path(path).write_text("".join(f"{name} {table[name]}\n" for name in KEYS))


def vreg(table, tap):
    """vreg in the steady state at a tap, with the bypass open."""
    return table["ladder_v0"] + table["ladder_v_step"] * tap + table["ladder_drift_v"] + table["ldo_offset"]


def frequency(table, band, tap, fine):
    x = vreg(table, tap) - VREG_CENTRE
    prefix = f"dco_b{band}_"
    at_mid = table[prefix + "a0"] + table[prefix + "a1"] * x + table[prefix + "a2"] * x * x
    return at_mid * (1 + table["dco_fine_rel"] * (fine - 64))


def codes(table, target):
    """Band, tap and fine word nearest to target, with the fine word inside the middle half if it can be."""
    best = None
    for band in range(BANDS):
        for tap in range(128):
            at_mid = frequency(table, band, tap, 64)
            fine = 64 + round((target / at_mid - 1) / table["dco_fine_rel"])
            if not 0 <= fine <= 127:
                continue
            score = (abs(fine - 64) > 32, abs(frequency(table, band, tap, fine) / target - 1))
            if best is None or score < best[0]:
                best = (score, band, tap, fine)
    if best is None:
        raise ParamError(f"no band, tap and fine word reach {target / 1e9:.3f} GHz")
    return best[1:]
