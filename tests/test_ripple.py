import math

import numpy as np
import pytest

from sim import edges, ripple


def rippled_edges(amplitude, frequency, phase=0.3, period=250e-12, stop=40e-9, noise=0.0):
    times = np.arange(0.0, stop, period)
    wobble = amplitude * np.sin(2 * math.pi * frequency * times + phase)
    return times + wobble + noise * np.random.default_rng(7).standard_normal(len(times))


@pytest.mark.parametrize("phase", [0.0, 1.2, 2.9])
def test_edge_ripple_reads_a_known_wobble_and_its_phase(phase):
    found, error = ripple.edge_ripple(rippled_edges(0.5e-12, 50e6, phase, noise=0.05e-12), 50e6, 3e-9, 23e-9)
    assert abs(found) == pytest.approx(0.5e-12, rel=0.05)
    # 0.5 sin(w t + phase) is Re{0.5 exp(j (phase - pi/2)) exp(j w t)}
    assert np.angle(found / np.exp(1j * (phase - math.pi / 2))) == pytest.approx(0.0, abs=0.05)
    assert 0 < error < 0.05e-12


def test_edge_ripple_counts_its_phase_from_the_origin():
    found, _ = ripple.edge_ripple(rippled_edges(0.5e-12, 50e6, 0.0), 50e6, 3e-9, 23e-9, origin=5e-9)
    assert np.angle(found / np.exp(1j * (2 * math.pi * 50e6 * 5e-9 - math.pi / 2))) == pytest.approx(0.0, abs=0.02)


def test_edge_ripple_is_blind_to_the_mean_period_and_the_start():
    base = rippled_edges(0.5e-12, 50e6)
    moved = 17e-12 + base * (1 + 3e-4)
    assert abs(ripple.edge_ripple(moved, 50e6, 3e-9, 23e-9)[0]) == pytest.approx(abs(ripple.edge_ripple(base, 50e6, 3e-9, 23e-9)[0]),
                                                                                 rel=1e-3)
    assert abs(ripple.edge_ripple(np.arange(0.0, 40e-9, 250e-12), 50e6, 3e-9, 23e-9)[0]) < 1e-15


def test_edge_ripple_needs_a_whole_period():
    with pytest.raises(edges.MeasureError):
        ripple.edge_ripple(rippled_edges(0.5e-12, 50e6), 50e6, 3e-9, 13e-9)
    with pytest.raises(edges.MeasureError):
        ripple.edge_ripple(rippled_edges(0.5e-12, 50e6)[:5], 50e6, 0.0, 40e-9)


def test_a_late_edge_is_a_slow_clock():
    # edges that fall behind over the first quarter period: x = 1 ps sin(w t), so the frequency dips first
    swing = ripple.frequency_phasor(-1j * 1e-12, 10e6, 4e9)
    assert swing.real == pytest.approx(-2 * math.pi * 10e6 * 4e9 * 1e-12)
    assert abs(swing.imag) < 1e-6


def test_direct_gain_is_what_vreg_does_not_explain():
    supply = -1j * 2e-3
    swing = (20e9 * 0.01 - 0.9e9) * supply
    assert ripple.direct_gain(swing, 0.01, 20e9) == pytest.approx(-0.9e9)
    assert ripple.direct_gain(20e9 * 0.01 * supply, 0.01, 20e9) == pytest.approx(0.0, abs=1e-3)


def test_swing_amplitude_of_a_known_swing():
    # 2 mV at -40 dB on vreg is 20 uV; 20 GHz/V makes 400 kHz, so 400e3 / (2 pi 1e6 x 4e9) s at 1 MHz
    found = ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, 0.0, 4e9)
    assert found[0] == pytest.approx(400e3 / (2 * math.pi * 1e6 * 4e9))
    assert ripple.swing_amplitude(np.array([0.01]), np.array([2e6]), 20e9, 0.0, 4e9)[0] == pytest.approx(found[0] / 2)
    for direct in (-0.1e9, 0.1e9j):
        assert ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, direct, 4e9)[0] == pytest.approx(1.5 * found[0])


def test_shaping_takes_the_error_transfer_and_the_peak_to_peak():
    flat = lambda f: np.full(np.shape(f), 0.5 + 0.5j)
    pp = ripple.shaped_peak_to_peak([1e6, 2e6], [1e-12, 3e-12], flat)
    assert pp == pytest.approx(2 * np.array([1e-12, 3e-12]) * abs(0.5 + 0.5j))
    with pytest.raises(edges.MeasureError):
        ripple.shaped_peak_to_peak([1e6], [1e-12, 2e-12], flat)
    with pytest.raises(edges.MeasureError):
        ripple.shaped_peak_to_peak([1e6], [float("nan")], flat)


def test_read_ac_takes_a_complex_record_and_refuses_a_garbled_one(tmp_path):
    path = tmp_path / "ripple_ac.txt"
    path.write_text(" 1.0e+06  2.0e-03 -1.0e-03\n 2.0e+06  1.0e-03 -2.0e-03\n")
    frequencies, real, imaginary = ripple.read_ac(path)
    assert frequencies[1] == 2e6 and real[0] == 2e-3 and imaginary[1] == -2e-3
    path.write_text(" 1.0e+06  2.0e-03\n 2.0e+06  1.0e-03\n")
    with pytest.raises(edges.MeasureError):
        ripple.read_ac(path)
    path.write_text(" 2.0e+06  2.0e-03 0\n 1.0e+06  1.0e-03 0\n")
    with pytest.raises(edges.MeasureError):
        ripple.read_ac(path)
