import numpy as np
import pytest

from sim import edges, loop, spice
from tests.test_edges import square

PERIOD = 4e-9


def test_frequency_of_a_known_clock():
    times = np.arange(0, 6e-9, 1e-12)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 4.0e9 * times)
    assert loop.frequency(times, clock, 0.7, 2e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert loop.frequency(times, clock, 0.7, 2e-9) != pytest.approx(2.0e9, rel=0.1)
    with pytest.raises(edges.MeasureError):
        loop.frequency(times, clock, 0.7, 5.5e-9)


def test_fine_lines_split_the_word():
    upper, lower = loop.fine_lines(0x35, 0.7)
    assert upper == [0.7, 0.7, 0.7, 0, 0, 0, 0] and lower == [0.7, 0, 0.7, 0]
    with pytest.raises(spice.SimError):
        loop.fine_lines(128, 0.7)


def test_proportional_gain_picks_the_nearest_setting():
    # 1.05 MHz per LSB at 4 GHz moves a 16-cycle period by 1.05 ps; a 5 ps TDC step and a loop gain of 0.11 want 0.52
    mantissa, shift, wanted = loop.proportional_gain(5e-12, -1.05e6, 4e9)
    assert wanted == pytest.approx(0.5238, rel=1e-3)
    assert mantissa * 2 ** shift / 16 == pytest.approx(0.5)
    assert loop.proportional_gain(10e-12, -1.05e6, 4e9)[2] == pytest.approx(2 * wanted)


def test_figures_of_a_known_settling_record():
    ref = np.arange(48) * PERIOD + 1e-9
    error = 60e-12 * 0.85 ** np.arange(48)
    t_ref, v_ref = square(ref, 48 * PERIOD + 1e-9)
    t_div, v_div = square(ref + error, 48 * PERIOD + 1e-9)
    found = loop.figures(t_ref, v_ref, v_div, np.zeros_like(t_ref), 0.7)
    assert found["first_err_ps"] == pytest.approx(60, abs=0.01)
    assert found["lock_ns"] == pytest.approx(7 * 4, abs=0.01)
    assert found["lock_err_ps"] == pytest.approx(60 * 0.85 ** 40, abs=0.01)
    late = loop.figures(t_ref, v_div, v_ref, np.zeros_like(t_ref), 0.7)
    assert late["first_err_ps"] == pytest.approx(-60, abs=0.01)
