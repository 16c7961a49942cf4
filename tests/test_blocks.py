import pytest

from sim import blocks, spice


def test_overlap_known_answer():
    # code k runs 3.90 to 4.02 GHz over the fine word, code k+1 is 0.03 GHz faster: 0.09 of 0.12 overlaps
    assert blocks.overlap(3.90e9, 4.02e9, 3.93e9, 4.05e9) == pytest.approx(0.75)


def test_overlap_shrinks_with_a_larger_coarse_step_and_goes_negative_past_the_range():
    small = blocks.overlap(3.90e9, 4.02e9, 3.93e9, 4.05e9)
    large = blocks.overlap(3.90e9, 4.02e9, 3.99e9, 4.11e9)
    assert large == pytest.approx(0.25) and large < small
    assert blocks.overlap(3.90e9, 4.02e9, 4.10e9, 4.22e9) < 0


def test_overlap_refuses_a_fine_word_of_the_wrong_sense():
    with pytest.raises(spice.SimError):
        blocks.overlap(4.02e9, 3.90e9, 3.93e9, 4.05e9)
    with pytest.raises(spice.SimError):
        blocks.overlap(3.90e9, 4.02e9, 4.05e9, 3.93e9)


def test_tap_interpolation_and_its_ends():
    assert blocks.tap_for(4.0e9, 0, 2.0e9, 127, 6.0e9) == 64
    assert blocks.tap_for(1.0e9, 0, 2.0e9, 127, 6.0e9) == 0
    assert blocks.tap_for(9.0e9, 0, 2.0e9, 127, 6.0e9) == 126
    with pytest.raises(spice.SimError):
        blocks.tap_for(4.0e9, 0, 6.0e9, 127, 2.0e9)
