import numpy as np
import pytest

from model import logic_bench, params, run


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return run.build(tmp_path_factory.mktemp("model"))


@pytest.fixture
def round_file(tmp_path):
    path = tmp_path / "round.txt"
    params.write(path, logic_bench.ROUND)
    return path


def test_phase_step_starts_at_its_step_and_settles(binary, round_file, tmp_path):
    found = run.phase_step([round_file], tmp_path, binary=binary)
    errors = found["errors"] * 1e12
    assert len(errors) == run.PHASE_STEP_CYCLES
    # two cycles of latency and one period for the new fine word hold the first three errors at the step
    assert errors[:3] == pytest.approx([60, 60, 60], abs=3)
    assert errors[3] < errors[0] - 3
    assert np.max(np.abs(errors[40:])) < 15


def test_unknown_case_fails(binary, round_file, tmp_path):
    with pytest.raises(run.ModelError, match="no case settle"):
        run.simulate(binary, [round_file], "settle", tmp_path)


def test_run_that_does_not_finish_fails(binary, round_file, tmp_path):
    with pytest.raises(run.ModelError, match="did not finish within 1 us"):
        run.simulate(binary, [round_file], "cold_start", tmp_path, {"stop_us": 1})


def test_garbled_parameter_file_fails_before_the_run(binary, round_file, tmp_path):
    round_file.write_text(round_file.read_text().replace("ldo_tau 2.5e-09", "ldo_tau 2.5 ns"))
    with pytest.raises(params.ParamError, match="expected 'name value'"):
        run.simulate(binary, [round_file], "phase_step", tmp_path)


def test_garbled_error_record_fails(tmp_path):
    (tmp_path / "errors.txt").write_text("1e-9 2e-12\n2e-9\n")
    with pytest.raises(run.ModelError):
        run.read_errors(tmp_path / "errors.txt")
    with pytest.raises(run.ModelError):
        run.read_errors(tmp_path / "absent.txt")


def test_judge_lists_each_miss():
    case = logic_bench.Case("probe", "cold_start", [("lock_us", logic_bench.at_most(250)), ("locked", logic_bench.equal(1))])
    assert logic_bench.judge(case, {"lock_us": 250.0, "locked": 1.0, "assertions": 0.0}) == []
    misses = logic_bench.judge(case, {"lock_us": 251.0, "assertions": 2.0})
    assert misses == ["2 model assertions failed", "lock_us = 251, wanted at most 250", "locked not reported"]


def test_ramp_needs_files_across_the_range(round_file, tmp_path):
    from model import ramp
    with pytest.raises(run.ModelError, match="span 25 to 25 C"):
        ramp.ramp([round_file], tmp_path)


def test_reader_interpolates_in_temperature_and_holds_the_ends(binary, tmp_path):
    paths = []
    for temp, a0 in ((-40, 4.6e9), (25, 4.4e9), (125, 4.0e9)):
        paths.append(tmp_path / f"t{temp}.txt")
        params.write(paths[-1], dict(logic_bench.ROUND, temp_c=temp, dco_b0_a0=a0))
    figures = run.simulate(binary, paths, "parameters", tmp_path / "run", {"key": "dco_b0_a0"})
    # at -40, 0, 25, 80, 125 and 150 C
    wanted = [4.6e9, 4.6e9 - 0.2e9 * 40 / 65, 4.4e9, 4.4e9 - 0.4e9 * 55 / 100, 4.0e9, 4.0e9]
    assert [figures[f"at_{k}"] for k in range(6)] == pytest.approx(wanted, rel=1e-9)


def test_reader_stops_on_a_key_it_lacks(binary, round_file, tmp_path):
    with pytest.raises(run.ModelError, match="parameter dco_b9_a0 is missing"):
        run.simulate(binary, [round_file], "parameters", tmp_path, {"key": "dco_b9_a0"})
