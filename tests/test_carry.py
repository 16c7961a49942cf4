import numpy as np
import pytest

from bench import carry
from sim import edges

STATIC, CYCLES = 8e-9, 6


def toggled_edges(f_a, f_b, held_longer=0.0, stop=None):
    """Rising edges of a clock at f_a, then f_b from t1, then f_a and f_b in turn from t2, with word b held for
    4 ns + held_longer of every 8 ns."""
    (_, first), (_, second), (_, end) = carry.windows(STATIC, CYCLES)
    t1, t2 = first + carry.MARGIN, second + carry.MARGIN
    times = np.arange(0.0, (stop or end + 1e-9), 0.1e-12)
    into = (times - t2) % (2 * carry.REFERENCE)
    toggling = np.where(into < carry.REFERENCE - held_longer, f_a, f_b)
    frequency = np.where(times < t1, f_a, np.where(times < t2, f_b, toggling))
    cycles = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(times))]) - 0.37
    return np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1), cycles, times)


def lsb_runs(f47, step, shares):
    """Periods of pairs 47 and 63 where each word is step slower in frequency than the word below it, and each pair's
    word b is held longer by its share of the toggling."""
    found = {}
    for word, held_longer in zip(carry.PAIRS, shares):
        f_a = f47 - (word - 47) * step
        found[word] = carry.pair_periods(toggled_edges(f_a, f_a - step, held_longer), STATIC, CYCLES)
    return found


def test_static_and_toggled_periods_of_known_clocks():
    first, second, toggled = carry.pair_periods(toggled_edges(4.0e9, 3.99e9), STATIC, CYCLES)
    assert first == pytest.approx(1 / 4.0e9, rel=1e-7)
    assert second == pytest.approx(1 / 3.99e9, rel=1e-7)
    assert toggled == pytest.approx(2 / (4.0e9 + 3.99e9), rel=1e-7)


def test_a_carry_without_a_kick_reads_zero():
    errors, lsb = carry.carry_errors(lsb_runs(4.0e9, 1.6e6, (0.0, 0.0)))
    assert lsb == pytest.approx(1 / 3.9984e9 - 1 / 4.0e9, rel=0.02)
    for error in errors.values():
        assert abs(error) < 0.01


def test_a_word_held_longer_reads_its_share_of_the_step():
    # word b held 1 ns longer in 8 moves the mean by an eighth of a step, one LSB here
    errors, _ = carry.carry_errors(lsb_runs(4.0e9, 1.6e6, (1e-9, -2e-9)))
    assert errors[47] == pytest.approx(0.125, rel=0.03)
    assert errors[63] == pytest.approx(-0.25, rel=0.03)


@pytest.mark.parametrize("shares, worst", [((1e-9, -2e-9), 0.25), ((-2e-9, 1e-9), 0.25), ((0.5e-9, 0.0), 0.0625)])
def test_the_figure_is_the_worse_pair_in_either_order(shares, worst):
    found = lsb_runs(4.0e9, 1.6e6, shares)
    errors, lsb = carry.carry_errors(found)
    lines = carry.report({"periods": found, "errors": errors, "lsb": lsb})
    assert lines[-1].startswith("carry_error_lsb = ")
    assert float(lines[-1].split("=")[1]) == pytest.approx(worst, rel=0.04)


def test_a_faster_higher_word_fails():
    with pytest.raises(edges.MeasureError):
        carry.carry_errors(lsb_runs(4.0e9, -1.6e6, (0.0, 0.0)))
    with pytest.raises(edges.MeasureError):
        carry.carry_errors({})


def test_windows_need_whole_pairs_and_edges_that_cover_them():
    with pytest.raises(edges.MeasureError):
        carry.windows(STATIC, 5)
    with pytest.raises(edges.MeasureError):
        carry.windows(STATIC, 2)
    short = toggled_edges(4.0e9, 3.99e9, stop=20e-9)
    with pytest.raises(edges.MeasureError):
        carry.pair_periods(short, STATIC, CYCLES)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(edges.MeasureError):
        carry.read_run(tmp_path / "carry_47.txt", 0.7, STATIC, CYCLES)
    path = tmp_path / "carry_47.txt"
    path.write_text("0 0\n1e-12 zero\n")
    with pytest.raises(edges.MeasureError):
        carry.read_run(path, 0.7, STATIC, CYCLES)
