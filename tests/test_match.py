import numpy as np
import pytest

from bench import loop
from model import match, params, run
from sim import cosim, spice

PERIOD = 4e-9
TUNED = {"band": 0, "tap": 46, "word": 56, "f": 3.99946e9, "gain": -1.435e6, "vreg": 0.447}
TDC = {"step_ps": 5.32, "code_step_ps": 5.0, "zero_ps": -2.0, "fitted": 2}


def _table(lag=50e-12):
    return match.parameter_table(spice.corner("tt"), TUNED, TDC, lag, loop.F_REF, loop.N)


def _registers():
    return loop.registers(TUNED, 7, 0)


def test_worst_difference_known_answer_in_both_orders():
    run_errors = np.linspace(60e-12, -10e-12, 12)
    model_errors = run_errors + 1e-12
    model_errors[5] = run_errors[5] - 3e-12
    assert match.worst_difference(model_errors, run_errors) == (pytest.approx(3e-12), 5)
    assert match.worst_difference(run_errors, model_errors) == (pytest.approx(3e-12), 5)

    # a smaller difference of the other sign earlier, and the records reversed
    model_errors = run_errors.copy()
    model_errors[1] += 2e-12
    model_errors[7] -= 4e-12
    assert match.worst_difference(model_errors, run_errors) == (pytest.approx(4e-12), 7)
    assert match.worst_difference(model_errors[::-1], run_errors[::-1]) == (pytest.approx(4e-12), 4)


@pytest.mark.parametrize("model_errors, run_errors", [
    ([], []),
    ([1e-12, 2e-12], [1e-12]),
    ([1e-12, float("nan")], [1e-12, 2e-12]),
    ([[1e-12]], [[1e-12]]),
])
def test_worst_difference_refuses_records_it_cannot_compare(model_errors, run_errors):
    with pytest.raises(match.MatchError):
        match.worst_difference(model_errors, run_errors)


def test_comparison_counts_edges_from_the_run_start():
    times = 1e-9 + PERIOD * np.arange(10)
    run_errors = np.full(10, 5e-12)
    model_errors = np.full(7, 5e-12)
    model_errors[4] = 11e-12
    part = match.comparison("settling", times, run_errors, model_errors, 3)
    assert part["edge"] == 7 and part["at"] == pytest.approx(times[7])
    assert part["worst"] == pytest.approx(6e-12) and part["pct"] == pytest.approx(10.0)
    assert part["model"] == pytest.approx(11e-12) and part["run"] == pytest.approx(5e-12)
    with pytest.raises(match.MatchError):
        match.comparison("settling", times, run_errors, np.zeros(8), 3)


def test_worse_takes_the_larger_share_in_either_order():
    small, large = {"name": "settling", "pct": 8.0}, {"name": "ten-cycle", "pct": 19.5}
    assert match.worse(small, large) is large
    assert match.worse(large, small) is large
    with pytest.raises(match.MatchError):
        match.worse()


def _words(ref_edges, move_after, start=56, moved=60):
    """A fine word record at the preset from 0.04 ns, which moves 30 ps after reference edge move_after."""
    times = np.arange(0, ref_edges[-1] + PERIOD, 10e-12)
    words = np.where(times < 0.04e-9, 0, start).astype(float)
    words[times > ref_edges[move_after] + 30e-12] = moved
    return times, words


def test_landing_index_from_the_first_move_of_the_word():
    ref_edges = 1.02e-9 + PERIOD * np.arange(42)
    times, words = _words(ref_edges, 6)
    assert match.landing_index(ref_edges, times, words, 4, 56) == 3
    assert match.landing_index(ref_edges, times, words, 2, 56) == 5

    # a record that starts after the landing, as the ten-cycle run's judged edges do
    judged = 24.502e-9 + PERIOD * np.arange(11)
    times, words = _words(judged, 2)
    assert match.landing_index(judged, times, words, 4, 56) == -1


def test_landing_index_refuses_a_word_that_never_moves_or_starts_elsewhere():
    ref_edges = 1.02e-9 + PERIOD * np.arange(20)
    times, words = _words(ref_edges, 6, moved=56)
    with pytest.raises(match.MatchError, match="never moved"):
        match.landing_index(ref_edges, times, words, 4, 56)
    times, words = _words(ref_edges, 6)
    with pytest.raises(match.MatchError, match="not the preset"):
        match.landing_index(ref_edges, times, words, 4, 57)
    words[100] = np.nan
    with pytest.raises(match.MatchError):
        match.landing_index(ref_edges, times, words, 4, 56)
    with pytest.raises(match.MatchError):
        match.landing_index(ref_edges, times[:10], words[:10], 4, 56)


def test_parameter_table_gives_the_tuned_frequency_and_gain(tmp_path):
    table = _table()
    assert params.frequency(table, 0, 46, 56) == pytest.approx(TUNED["f"], rel=1e-12)
    assert params.frequency(table, 0, 46, 57) - params.frequency(table, 0, 46, 56) == pytest.approx(TUNED["gain"], rel=1e-9)
    # no vreg term: another tap gives the same frequency
    assert params.frequency(table, 0, 100, 56) == pytest.approx(TUNED["f"], rel=1e-12)
    assert table["tdc_step"] == pytest.approx(5.32e-12) and table["tdc_zero"] == pytest.approx(-2e-12)
    assert table["dco_fine_tau"] == pytest.approx(50e-12)
    back = params.read(match.write_table(tmp_path / "loop.params", table))
    assert back["dco_fine_rel"] == pytest.approx(table["dco_fine_rel"])


@pytest.mark.parametrize("tuned, tdc, lag", [
    ({key: value for key, value in TUNED.items() if key != "vreg"}, TDC, 50e-12),
    (dict(TUNED, gain=0.0), TDC, 50e-12),
    (dict(TUNED, f="fast"), TDC, 50e-12),
    (TUNED, {key: value for key, value in TDC.items() if key != "zero_ps"}, 50e-12),
    (TUNED, dict(TDC, fitted=1), 50e-12),
    (TUNED, TDC, 0.0),
])
def test_parameter_table_refuses_a_missing_or_garbled_input(tuned, tdc, lag):
    with pytest.raises(match.MatchError):
        match.parameter_table(spice.corner("tt"), tuned, tdc, lag, loop.F_REF, loop.N)


def test_model_options_carry_the_run_registers():
    options = match.model_options(_registers(), 62e-12, 39, loop.F_REF)
    assert (options["band"], options["tap"], options["fine"]) == (0, 46, 56)
    assert (options["kp_mant"], options["kp_shift"], options["bypass_cycles"]) == (7, 0, 0)
    assert options["landing_fs"] == 62000
    assert options["gear_cycles"] == cosim.DEFAULTS["gear_cycles"] and options["norm_enable"] == 0
    assert options["record_ns"] >= 41 * PERIOD * 1e9
    with pytest.raises(match.MatchError, match="no register"):
        match.model_options(dict(_registers(), kp_mantissa=7), 62e-12, 39, loop.F_REF)
    with pytest.raises(match.MatchError):
        match.model_options(_registers(), float("nan"), 39, loop.F_REF)


def test_report_lines_give_the_worse_part_in_either_order():
    settle = {"name": "settling", "count": 39, "first": 3, "worst": 8.1e-12, "pct": 13.5, "edge": 39, "at": 157e-9,
              "model": -4.6e-12, "run": -12.7e-12}
    ten = dict(settle, name="ten-cycle", count=11, first=0, worst=11.9e-12, pct=19.84, edge=10, at=64.6e-9)
    for parts in ([settle, ten], [ten, settle]):
        lines = match.report_lines(parts)
        assert "model_error_pct = 19.840" in lines
        assert "model_error_settle_pct = 13.500" in lines and "model_error_transistor_pct = 19.840" in lines
    alone = match.report_lines([settle])
    assert not any(line.startswith("model_error_pct") for line in alone)
    assert any("behavioural" in line for line in alone)


# the benches' own build, made once for the sources as they stand
@pytest.fixture(scope="module")
def binary():
    return run.shared_build()[0]


def test_match_settling_finds_a_known_difference_at_its_edge(binary, tmp_path):
    # The model's own track start stands in for the run: three open-loop edges ahead of the landing, the word
    # moving after the closing edge, and one edge moved by 4 ps.
    table, registers = _table(), _registers()
    settle_table = dict(table, dco_fine_tau=match.BEHAVIOURAL_LAG)
    model_errors = match.run_model(binary, settle_table, tmp_path / "own", registers, 62e-12, 30, loop.F_REF)
    drift = loop.N / TUNED["f"] - PERIOD
    run_errors = np.concatenate([62e-12 - drift * np.arange(3, 0, -1), model_errors])
    run_errors[20] += 4e-12
    ref_edges = 1.02e-9 + PERIOD * np.arange(len(run_errors))
    times, words = _words(ref_edges, 6)
    settled = {"edges": ref_edges, "errors": run_errors, "word_times": times, "words": words}
    part = match.match_settling(binary, table, tmp_path / "match", registers, settled, 4, loop.F_REF)
    assert part["first"] == 3 and part["count"] == 30
    assert part["edge"] == 20 and part["worst"] == pytest.approx(4e-12, abs=0.01e-12)

    # the same run aligned one edge late no longer matches
    times, words = _words(ref_edges, 7)
    late = match.match_settling(binary, table, tmp_path / "late", registers, dict(settled, word_times=times, words=words), 4,
                                loop.F_REF)
    assert late["first"] == 4 and late["worst"] > 8e-12


def test_match_transistor_starts_the_model_at_the_first_judged_error(binary, tmp_path):
    table, registers = _table(), _registers()
    model_errors = match.run_model(binary, table, tmp_path / "own", registers, 17e-12, 12, loop.F_REF)
    run_errors = model_errors[1:].copy()
    run_errors[8] -= 5e-12
    judged = 24.5e-9 + PERIOD * np.arange(len(run_errors))
    times, words = _words(judged, 2)
    locked = {"edges": judged, "errors": run_errors, "word_times": times, "words": words}
    part = match.match_transistor(binary, table, tmp_path / "match", registers, locked, 4, loop.F_REF)
    assert part["first"] == 0 and part["count"] == 11
    assert part["edge"] == 8 and part["worst"] == pytest.approx(5e-12, abs=0.01e-12)


def test_ten_cycle_comparison_takes_the_zero_behind_the_divider(binary, tmp_path):
    table, registers = _table(), _registers()
    staged = table["tdc_zero"] - 4e-12
    model_errors = match.run_model(binary, dict(table, tdc_zero=staged), tmp_path / "own", registers, 17e-12, 12,
                                   loop.F_REF)
    judged = 24.5e-9 + PERIOD * np.arange(11)
    times, words = _words(judged, 2)
    locked = {"edges": judged, "errors": model_errors[1:].copy(), "word_times": times, "words": words}
    prepared = (table, binary, registers)

    # the model with the run's own zero follows it exactly, and the bench's zero does not
    part, = loop.model_match(tmp_path / "staged", prepared, None, locked, staged)
    assert part["worst"] < 0.01e-12
    with pytest.raises(match.MatchError, match="divider's output stage"):
        loop.model_match(tmp_path / "none", prepared, None, locked)
