import math

import pytest

from bench import handover
from sim import spice


@pytest.mark.parametrize("time", [14e-9, 18e-9, 0.6e-6])
def test_crest_phase_puts_the_sine_crest_on_the_time(time):
    phase = handover.crest_phase(1e6, time)
    assert math.sin(2 * math.pi * 1e6 * time + math.radians(phase)) == pytest.approx(1.0, abs=1e-9)
    # a quarter period later the sine crosses zero going down
    assert math.sin(2 * math.pi * 1e6 * (time + 0.25e-6) + math.radians(phase)) == pytest.approx(0.0, abs=1e-9)


def test_ladder_line_places_both_lines_and_refuses_a_tap_outside():
    words = handover.ladder_line(48, 49).split()
    assert words[0] == "xladder" and words[1 + 48] == "sel_old" and words[1 + 49] == "sel_new"
    assert words.count("vss") == 126 + 1 and "cw_sel_new" not in handover.ladder_line(48, 49)
    same = handover.ladder_line(70, 70)
    assert same.split()[1 + 70] == "sel_old" and "cw_sel_new sel_new" in same
    with pytest.raises(spice.SimError):
        handover.ladder_line(127, 128)


def test_step_is_late_over_before_in_percent():
    found = {"dco16_before_ps": 3998.0, "dco16_after_ps": 3000.0, "dco16_late_ps": 4002.0}
    before, after, step = handover.step_pct(found)
    assert before == pytest.approx(-0.05) and after == pytest.approx(0.05)
    assert step == pytest.approx(100 * (4002 / 3998 - 1))
    assert handover.step_pct({"dco16_before_ps": 4002.0, "dco16_late_ps": 3998.0})[2] < 0
    with pytest.raises(spice.SimError):
        handover.step_pct({"dco16_before_ps": 250.0, "dco16_late_ps": 4002.0})
    with pytest.raises(KeyError):
        handover.step_pct({"dco16_before_ps": 4000.0})


def test_ripple_effect_is_the_frequency_change_in_percent():
    clean = {"dco16_late_ps": 4000.0}
    # a shorter period with the ripple is a higher frequency
    assert handover.ripple_pct({"dco16_late_ps": 3996.0}, clean) == pytest.approx(100 * (4000 / 3996 - 1))
    assert handover.ripple_pct({"dco16_late_ps": 4004.0}, clean) < 0
    with pytest.raises(spice.SimError):
        handover.ripple_pct({"dco16_late_ps": 0.0}, clean)
