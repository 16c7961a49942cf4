import math

import numpy as np
import pytest

from sim import edges

PERIOD = 4e-9


def square(edge_times, stop, rise=20e-12, step=1e-12, vdd=0.7):
    """A clock that rises at each given time and falls half a period later, with straight edges."""
    times = np.arange(0.0, stop, step)
    volts = np.zeros_like(times)
    for start in edge_times:
        up = np.clip((times - start) / rise, 0, 1)
        down = np.clip((times - start - PERIOD / 2) / rise, 0, 1)
        volts += vdd * (up - down)
    return times, volts


def test_crossings_find_known_edges():
    times, volts = square([1e-9, 5e-9, 9e-9], 12e-9)
    found = edges.crossings(times, volts, 0.35)
    assert np.allclose(found, [1.01e-9, 5.01e-9, 9.01e-9], atol=1e-13)
    falling = edges.crossings(times, volts, 0.35, rising=False)
    assert np.allclose(falling, [3.01e-9, 7.01e-9, 11.01e-9], atol=1e-13)


def test_crossings_refuse_garbled_input():
    with pytest.raises(edges.MeasureError):
        edges.crossings([0.0], [0.0], 0.35)
    with pytest.raises(edges.MeasureError):
        edges.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.35)
    with pytest.raises(edges.MeasureError):
        edges.crossings([0.0, 1.0], [0.0, float("nan")], 0.35)


def test_phase_error_sequence_and_sign():
    ref = np.arange(10) * PERIOD + 1e-9
    known = 60e-12 * 0.7 ** np.arange(10)
    div = ref + known
    times, found = edges.phase_errors(ref, div, PERIOD)
    assert np.allclose(found, known, atol=1e-15)
    swapped = edges.phase_errors(div, ref, PERIOD)[1]
    assert np.allclose(swapped, -known, atol=1e-15)


def test_phase_error_fails_on_a_slip_and_on_nothing():
    ref = np.arange(6) * PERIOD
    div = np.delete(ref + 10e-12, 3)
    with pytest.raises(edges.MeasureError):
        edges.phase_errors(ref, div, PERIOD)
    with pytest.raises(edges.MeasureError):
        edges.phase_errors([], div, PERIOD)


def test_lock_time_and_worst_error():
    times = np.arange(12) * PERIOD
    errors = np.array([60, 45, 33, 25, 21, 19, -12, 8, -5, 3, -2, 1]) * 1e-12
    assert edges.lock_time(times, errors, 20e-12) == pytest.approx(5 * PERIOD)
    assert edges.lock_time(times, errors * 2, 20e-12) == pytest.approx(7 * PERIOD)
    assert edges.lock_time(times, errors, 20e-12, start=PERIOD) == pytest.approx(4 * PERIOD)
    assert math.isinf(edges.lock_time(times, np.append(errors[:-1], 30e-12), 20e-12))
    assert edges.worst_error(times, errors, 6 * PERIOD) == pytest.approx(12e-12)
    assert edges.worst_error(times, -errors, 6 * PERIOD) == pytest.approx(12e-12)
    with pytest.raises(edges.MeasureError):
        edges.worst_error(times, errors, 100 * PERIOD)


def test_worst_error_picks_the_largest_in_both_orders():
    times = np.arange(4) * PERIOD
    assert edges.worst_error(times, [1e-12, -7e-12, 3e-12, 5e-12], 0) == pytest.approx(7e-12)
    assert edges.worst_error(times, [5e-12, 3e-12, -7e-12, 1e-12], 0) == pytest.approx(7e-12)


def test_counts_catch_a_wrong_modulus():
    fast = np.arange(0, 16 * 8 + 1) * (PERIOD / 16) + 1e-12
    div = np.arange(0, 8) * PERIOD + 0.1e-9
    wrong, counts = edges.count_errors(fast, div, 16)
    assert wrong == 0 and set(counts) == {16}
    assert edges.count_errors(fast, div, 8)[0] == 7
    halved = np.arange(0, 8 * 8 + 1) * (PERIOD / 8) + 1e-12
    assert edges.count_errors(halved, div, 16)[0] == 7
    with pytest.raises(edges.MeasureError):
        edges.count_errors(fast[:10], div, 16)


def test_sign_errors_catch_a_swapped_sign():
    errors = np.array([60, 40, 25, 12, 4, -3, -6]) * 1e-12
    right = -np.array([6, 4, 2, 1, 0, 0, -1])
    assert edges.sign_errors(errors, right, 5e-12) == (0, 5)
    assert edges.sign_errors(errors, -right, 5e-12) == (5, 5)
    lazy = right.copy()
    lazy[1] = 0
    assert edges.sign_errors(errors, lazy, 5e-12)[0] == 1
    with pytest.raises(edges.MeasureError):
        edges.sign_errors(errors * 0.01, right, 5e-12)
    with pytest.raises(edges.MeasureError):
        edges.sign_errors(errors, right[:-1], 5e-12)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    times, (first, second) = edges.read_table(good, 2)
    assert list(first) == [0.1, 0.3] and list(second) == [0.2, 0.4]
    with pytest.raises(edges.MeasureError):
        edges.read_table(tmp_path / "absent.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(edges.MeasureError):
        edges.read_table(empty, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-12 zz 1e-12 0.4\n")
    with pytest.raises(edges.MeasureError):
        edges.read_table(garbled, 2)
    with pytest.raises(edges.MeasureError):
        edges.read_table(good, 3)


def test_read_table_keeps_the_last_of_equal_times_and_refuses_falling_time(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 0.0 0 1.0\n1e-9 0.1 1e-9 1.1\n1e-9 0.2 1e-9 1.2\n2e-9 0.3 2e-9 1.3\n")
    times, (first, second) = edges.read_table(repeated, 2)
    assert list(times) == [0, 1e-9, 2e-9] and list(first) == [0.0, 0.2, 0.3] and list(second) == [1.0, 1.2, 1.3]
    falling = tmp_path / "falling.txt"
    falling.write_text("0 0.0\n2e-9 0.1\n1e-9 0.2\n")
    with pytest.raises(edges.MeasureError):
        edges.read_table(falling, 1)


def clock_with_duty(duty, period=250e-12, stop=3e-9, step=0.5e-12, vdd=0.7):
    times = np.arange(0.0, stop, step)
    return times, np.where((times / period) % 1 < duty, vdd, 0.0)


def test_duty_cycle_known_answer_and_its_complement():
    times, volts = clock_with_duty(0.42)
    assert edges.duty_cycle(times, volts, 0.35, after=0.1e-9) == pytest.approx(0.42, abs=0.005)
    assert edges.duty_cycle(times, 0.7 - volts, 0.35, after=0.1e-9) == pytest.approx(0.58, abs=0.005)


def test_duty_cycle_refuses_too_few_periods_and_a_glitch():
    times, volts = clock_with_duty(0.5)
    with pytest.raises(edges.MeasureError):
        edges.duty_cycle(times, volts, 0.35, after=2.6e-9)
    volts[(times > 1.05e-9) & (times < 1.06e-9)] = 0.0
    with pytest.raises(edges.MeasureError):
        edges.duty_cycle(times, volts, 0.35, after=0.1e-9)
