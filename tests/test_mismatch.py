import numpy as np
import pytest

from sim import edges, mismatch

PS = 1e-12


def test_decode_undoes_the_odd_stages():
    # 20 taps passed: even bits read 1 and odd bits 0 up to tap 19
    word = [1 - (k & 1) if k < 20 else (k & 1) for k in range(40)]
    assert mismatch.decode(word) == 0
    word[20] = 1
    assert mismatch.decode(word) == 1
    word[19] = 1
    assert mismatch.decode(word) == 0
    assert mismatch.decode([0, 1] * 20) == -20
    with pytest.raises(edges.MeasureError):
        mismatch.decode([1, 0] * 19)
    with pytest.raises(edges.MeasureError):
        mismatch.decode([2] + [0] * 39)


def ramp_thresholds():
    return np.linspace(100 * PS, -95 * PS, 40)


def test_staircase_zero_sits_between_the_20th_and_21st_thresholds():
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = 3 * PS, -1 * PS
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    thresholds[39] = -np.inf
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    assert mismatch.staircase_zero(thresholds[::-1], 0.0) == pytest.approx(1 * PS)


def test_staircase_zero_takes_the_thresholds_in_order_of_height():
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = -1 * PS, 3 * PS
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    thresholds[[5, 30]] = thresholds[[30, 5]]
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)


def test_staircase_zero_of_a_wide_code_with_two_taps_tied_below_it():
    # code 0 from -11.2 to -0.5 ps, with codes +1 and +2 starting together at -11.2 ps
    thresholds = ramp_thresholds()
    thresholds[[19, 20, 21]] = -0.5 * PS, -11.2 * PS, -11.2 * PS
    thresholds[22:] = np.linspace(-20 * PS, -95 * PS, 18)
    assert mismatch.staircase_zero(thresholds, -3 * PS) == pytest.approx(-5.85 * PS)


@pytest.mark.parametrize("change", [
    lambda t: t[:39],
    lambda t: np.append(t, 0.0),
    lambda t: np.where(np.arange(40) == 7, np.nan, t),
    lambda t: np.where(np.arange(40) == 0, np.inf, t),
    lambda t: np.where(np.arange(40) >= 20, -np.inf, t),
    lambda t: t + 60 * PS,
    lambda t: t - 60 * PS,
    lambda t: ["early"] * 40,
])
def test_staircase_zero_refuses_missing_garbled_or_distant_thresholds(change):
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = 3 * PS, -1 * PS
    with pytest.raises(edges.MeasureError):
        mismatch.staircase_zero(change(thresholds), 0.0)


def test_offsets_repeat_for_a_seed():
    first = mismatch.draw_offsets(1300, 7)
    assert np.array_equal(first, mismatch.draw_offsets(1300, 7))
    assert not np.array_equal(first, mismatch.draw_offsets(1300, 8))


def test_offsets_have_the_stated_sigma():
    drawn = mismatch.draw_offsets(200000, 11)
    assert np.std(drawn) == pytest.approx(0.010, rel=0.02)
    assert abs(np.mean(drawn)) < 0.0002
    assert np.std(mismatch.draw_offsets(200000, 12, sigma=0.020)) == pytest.approx(0.020, rel=0.02)


def test_offsets_refuse_no_devices_or_no_sigma():
    with pytest.raises(ValueError):
        mismatch.draw_offsets(0, 1)
    with pytest.raises(ValueError):
        mismatch.draw_offsets(10, 1, sigma=0)


def test_worst_offset_takes_the_largest_magnitude_in_either_order():
    assert mismatch.worst_offset([-5 * PS, 3 * PS]) == pytest.approx(5 * PS)
    assert mismatch.worst_offset([3 * PS, -5 * PS]) == pytest.approx(5 * PS)
    assert mismatch.worst_offset([2 * PS, 7 * PS]) == pytest.approx(7 * PS)
    assert mismatch.worst_offset([7 * PS, 2 * PS]) == pytest.approx(7 * PS)
    for garbled in ([], [1 * PS, float("nan")], [[1 * PS]]):
        with pytest.raises(edges.MeasureError):
            mismatch.worst_offset(garbled)


def test_seed_runs_spread_evenly_about_the_lead():
    leads = mismatch.spread_leads(20 * PS, 5 * PS, 20)
    assert len(leads) == 20 and leads[0] == pytest.approx(12.5 * PS) and leads[-1] == pytest.approx(27.5 * PS)
    assert mismatch.spread_leads(20 * PS, 5 * PS, 1) == [20 * PS]
