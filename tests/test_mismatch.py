import numpy as np
import pytest

from sim import edges, mismatch

PS = 1e-12


def staircase(zero, width=5 * PS, spacing=1 * PS, reach=20 * PS):
    """Codes of an ideal TDC whose zero code spans width around zero, at phases spaced by spacing."""
    phases = np.arange(-reach, reach + spacing / 2, spacing)
    codes = -np.floor((phases - zero) / width + 0.5).astype(int)
    return phases, codes


def test_zero_of_a_known_staircase():
    phases, codes = staircase(3.2 * PS, spacing=0.1 * PS)
    assert mismatch.tdc_zero(phases, codes) == pytest.approx(3.2 * PS, abs=0.1 * PS)
    phases, codes = staircase(-7.0 * PS, spacing=0.1 * PS)
    assert mismatch.tdc_zero(phases, codes) == pytest.approx(-7.0 * PS, abs=0.1 * PS)


def test_zero_interpolates_between_codes():
    assert mismatch.tdc_zero([0.0, 4 * PS], [1, -1]) == pytest.approx(2 * PS)
    assert mismatch.tdc_zero([0.0, 3 * PS, 6 * PS], [2, 0, -1]) == pytest.approx(4 * PS)


def test_zero_is_the_same_in_either_order():
    phases, codes = staircase(1.7 * PS)
    forward = mismatch.tdc_zero(phases, codes)
    assert mismatch.tdc_zero(phases[::-1], codes[::-1]) == pytest.approx(forward)
    assert forward > 0


@pytest.mark.parametrize("phases, codes", [
    ([], []),
    ([0.0], [1]),
    ([0.0, 1 * PS], [1]),
    ([0.0, 1 * PS, 2 * PS], [2, 1, 0]),
    ([0.0, 1 * PS, 2 * PS], [-1, 0, 1]),
    ([0.0, 1 * PS, 2 * PS, 3 * PS], [1, -1, 1, -1]),
    ([0.0, 1 * PS], [1, float("nan")]),
    ([0.0, 1 * PS], [1.5, -1]),
    ([0.0, 1 * PS], [30, -1]),
    ([0.0, 0.0], [1, -1]),
    (["early", "late"], [1, -1]),
])
def test_zero_refuses_missing_or_garbled_input(phases, codes):
    with pytest.raises(edges.MeasureError):
        mismatch.tdc_zero(phases, codes)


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


def test_staircase_zero_sits_between_the_20th_and_21st_thresholds():
    thresholds = np.linspace(100 * PS, -95 * PS, 40)
    thresholds[[19, 20]] = 3 * PS, -1 * PS
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS, abs=0.1 * PS)
    thresholds[39] = -np.inf
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS, abs=0.1 * PS)
    with pytest.raises(edges.MeasureError):
        mismatch.staircase_zero(thresholds[:39], 0.0)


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
