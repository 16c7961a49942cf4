import re
import subprocess

import pytest

from model import logic_bench, params, run

FIGURE = re.compile(r"^(vref_\w+) = (\S+)$", re.M)
TAP = 11


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    work = tmp_path_factory.mktemp("regulator")
    sources = [run.MODEL / "lovat_params.sv", run.MODEL / "lovat_regulator_model.sv", run.MODEL / "lovat_regulator_tb.sv"]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module",
               "lovat_regulator_tb", "-Mdir", str(work / "obj"), "-o", "regulator", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return work / "obj" / "regulator"


def simulate(binary, tmp_path, **changes):
    path = tmp_path / "regulator.txt"
    params.write(path, dict(logic_bench.ROUND, ladder_tau=1e-6, **changes))
    done = subprocess.run([str(binary), f"+params0={path}"], capture_output=True, text=True, cwd=tmp_path)
    return done, {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def tap_level(table):
    return table["ladder_v0"] + table["ladder_v_step"] * TAP


@pytest.mark.parametrize("residual", [2e-3, -0.5e-3])
def test_opening_leaves_the_residual_which_then_relaxes(binary, tmp_path, residual):
    done, found = simulate(binary, tmp_path, ladder_release_v=residual)
    assert done.returncode == 0 and "lovat_regulator_complete" in done.stdout
    tap = tap_level(logic_bench.ROUND)
    assert found["vref_closed"] == pytest.approx(tap, abs=1e-9)
    # 1 ns of a 1 us filter has taken back a thousandth of the residual
    assert found["vref_opened"] - tap == pytest.approx(residual, rel=2e-3)
    assert found["vref_late"] - tap == pytest.approx(logic_bench.ROUND["ladder_drift_v"], abs=1e-6)


def test_no_residual_opens_on_the_tap(binary, tmp_path):
    _, found = simulate(binary, tmp_path, ladder_release_v=0.0)
    # only the drift has begun: a thousandth of ladder_drift_v
    assert found["vref_opened"] == pytest.approx(found["vref_closed"], abs=2e-7)


def test_file_without_the_residual_fails(binary, tmp_path):
    path = tmp_path / "regulator.txt"
    params.write(path, logic_bench.ROUND)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("ladder_release_v")))
    done = subprocess.run([str(binary), f"+params0={path}"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "ladder_release_v is missing" in done.stdout + done.stderr
    with pytest.raises(params.ParamError, match="missing ladder_release_v"):
        params.read(path)
