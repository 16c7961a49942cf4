import re

import numpy as np
import pytest

from model import logic_bench, params, run


# the benches' own build, made once for the sources as they stand
@pytest.fixture(scope="module")
def binary():
    return run.shared_build()[0]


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


def ramp_files(tmp_path):
    paths = []
    for temp in (-40, 25, 75, 125):
        paths.append(tmp_path / f"t{temp}.txt")
        params.write(paths[-1], dict(logic_bench.ROUND, temp_c=temp))
    return paths


def test_track_starts_cover_every_tap_that_holds_the_frequency(tmp_path):
    from model import ramp
    starts = ramp.track_starts(ramp_files(tmp_path))
    # on the round values a tap is about 37 fine LSBs at 4.0 GHz in band 0, so three or four taps hold it
    assert 3 <= len(starts) <= 4
    assert {band for band, _, _ in starts} == {params.codes(logic_bench.ROUND, 4.0e9)[0]}
    taps = [tap for _, tap, _ in starts]
    assert taps == list(range(taps[0], taps[0] + len(taps)))
    # a faster tap needs a slower, higher fine word
    steps = np.diff([fine for _, _, fine in starts])
    assert np.all(steps >= 35) and np.all(steps <= 39)
    assert all(0 <= fine <= 127 for _, _, fine in starts)
    table = logic_bench.ROUND
    for band, tap, fine in starts:
        assert params.frequency(table, band, tap, fine) == pytest.approx(4.0e9, rel=abs(table["dco_fine_rel"]))
    # a window between two taps' words gives no start
    first = starts[0][2]
    with pytest.raises(run.ModelError, match="no tap of band"):
        ramp.track_starts(ramp_files(tmp_path), window=(first + 1, first + 2))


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


def test_lock_figures_known_answer():
    times = np.arange(10) * 4e-9
    errors = np.array([60, 40, 25, 15, 10, 21, 5, -3, 2, 1]) * 1e-12
    lock, worst = run.lock_figures(times, errors, 0.0, 20e-12, 16e-9)
    assert lock == pytest.approx(24e-9)
    assert worst == pytest.approx(21e-12)
    # the same record from a later start, and with the late miss at the other sign
    lock, worst = run.lock_figures(times, -errors, 8e-9, 20e-12, 16e-9)
    assert lock == pytest.approx(16e-9) and worst == pytest.approx(5e-12)


def test_lock_figures_of_a_record_that_ends_outside_the_window():
    times = np.arange(6) * 4e-9
    lock, worst = run.lock_figures(times, np.array([60, 10, 5, 3, 2, 25]) * 1e-12, 0.0, 20e-12, 8e-9)
    assert lock == float("inf") and worst == pytest.approx(25e-12)


def test_lock_figures_refuse_an_unpaired_edge_and_a_short_record():
    times = np.arange(4) * 4e-9
    with pytest.raises(run.ModelError, match="no divided edge"):
        run.lock_figures(times, np.array([60, float("nan"), 5, 3]) * 1e-12, 0.0)
    with pytest.raises(run.ModelError, match="can't be judged"):
        run.lock_figures(times, np.array([60, 10, 5, 3]) * 1e-12, 0.0, 20e-12, 160e-9)


def test_offset_table_moves_every_band_and_nothing_else():
    moved = run.offset_table(logic_bench.ROUND, 1e-3)
    for band in range(params.BANDS):
        assert params.frequency(moved, band, 64, 64) / params.frequency(logic_bench.ROUND, band, 64, 64) == pytest.approx(1.001)
    assert {key for key in moved if moved[key] != logic_bench.ROUND[key]} <= {f"dco_b{b}_a{k}" for b in range(4) for k in range(3)}


def test_preset_lock_lands_each_run_at_its_phase(binary, round_file, tmp_path):
    found = run.preset_lock(round_file, tmp_path, binary=binary)
    assert [(run_["share"], run_["landing"]) for run_ in found["runs"]] == [(s, l) for s in (1e-3, -1e-3) for l in (60e-12, -60e-12)]
    for one in found["runs"]:
        assert one["errors"][0] == pytest.approx(one["landing"], abs=2e-12)
        assert one["record"] == pytest.approx(run.RECORD_NS * 1e-9 - 4e-9, abs=8e-9)
        assert np.all(np.isfinite(one["errors"]))
    assert found["lock"] == max(one["lock"] for one in found["runs"])
    assert found["worst"] == max(one["worst"] for one in found["runs"])


def test_preset_lines_give_a_run_that_never_locks_its_record_length():
    runs = [{"share": 1e-3, "landing": 60e-12, "lock": 40e-9, "worst": 3e-12, "record": 996e-9},
            {"share": -1e-3, "landing": -60e-12, "lock": float("inf"), "worst": 30e-12, "record": 996e-9}]
    lines = run.preset_lines({"runs": runs, "lock": float("inf"), "worst": 30e-12, "codes": (1, 74, 70), "kp": (3, 2)})
    assert lines[-2:] == ["preset_lock_ns = 996.000", "preset_lock_err_ps = 30.000"]
    assert "still outside 20 ps" in lines[2]


def test_reset_ratio_comes_from_the_register_block(tmp_path, monkeypatch):
    assert logic_bench.reset_ratio() == 23
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "lovat_regs.sv").write_text("module lovat_regs; endmodule\n")
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(run.ModelError, match="no RATIO_RESET"):
        logic_bench.reset_ratio()


def test_drift_covers_the_window_and_three_taps():
    # round values: the band SAR takes 4.0 GHz at band 0, tap 52, where a tap is 1.9e10 Hz/V x 1.55 mV and a fine
    # LSB 0.02%
    found = logic_bench.drift_options(logic_bench.ROUND)
    assert (found["band"], found["tap"]) == (0, 52)
    assert found["ratio"] == pytest.approx(1.9e10 * 0.00155 / 4.0e9 / 2e-4, rel=0.01)
    assert found["share"] == pytest.approx(2e-4 * (63 + 3 * found["ratio"]))
    assert found["leg_us"] == pytest.approx(found["share"] / (0.09 / 200))


@pytest.mark.parametrize("corner", logic_bench.CORNERS)
def test_corner_files_read_and_name_their_run(corner):
    path = logic_bench.corner_file(corner)
    first = path.read_text().splitlines()[0]
    assert re.fullmatch(rf"# written by `\.venv/bin/python -m sim\.blocks --corner {corner}` at commit [0-9a-f]{{7,40}}", first)
    assert params.read(path)["corner"] == corner
