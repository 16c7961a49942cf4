import numpy as np
import pytest

from sim import edges, spice, tuning


def clock(frequency, start, stop, step=1e-12, vdd=0.7):
    times = np.arange(0.0, stop, step)
    phase = np.where(times >= start, (times - start) * frequency, 0.0)
    return times, np.where((times >= start) & (phase % 1 < 0.5), vdd, 0.0)


def test_largest_step_gives_fifty_steps_a_cycle():
    assert tuning.largest_step(4e9) == pytest.approx(5e-12)
    assert tuning.largest_step(10e9) == pytest.approx(2e-12)


def test_tap_voltage_spans_the_ladder():
    assert tuning.tap_voltage(0.7, 0) == pytest.approx(0.378)
    assert tuning.tap_voltage(0.7, 127) == pytest.approx(0.574)


def test_fine_lines_split_the_word():
    upper, lower = tuning.fine_lines(37, 0.7)
    assert upper == [0.7, 0.7, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert lower == [0.7, 0.0, 0.7, 0.0]
    with pytest.raises(spice.SimError):
        tuning.fine_lines(128, 0.7)


def test_frequency_counts_whole_periods_after_the_start():
    times, volts = clock(3.0e9, 0.1e-9, 8e-9)
    assert tuning.frequency(times, volts, 0.7, tuning.TUNE_START) == pytest.approx(3.0e9, rel=5e-4)


def test_frequency_refuses_a_window_with_too_few_edges():
    times, volts = clock(0.5e9, 0.1e-9, 8e-9)
    with pytest.raises(edges.MeasureError):
        tuning.frequency(times, volts, 0.7, 6e-9)


def test_the_window_holds_four_edges_at_the_slowest_point():
    assert (tuning.TUNE_STOP - tuning.TUNE_START) * 0.95e9 >= 3


def test_a_run_with_too_few_steps_a_cycle_is_run_again(monkeypatch):
    steps = []

    def run(point, folder, band, tap, word, tmax):
        steps.append(tmax)
        return {"f": 6e9}

    monkeypatch.setattr(tuning, "_tune_run", run)
    point = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0)
    tuning.tune_point(point, "unused", 0, 127, 64, guess=4e9)
    assert steps[0] == pytest.approx(5e-12)
    assert len(steps) == 2 and 6e9 * steps[1] <= 1 / tuning.STEPS_A_CYCLE
    steps.clear()
    tuning.tune_point(point, "unused", 0, 127, 64, guess=7e9)
    assert len(steps) == 1
