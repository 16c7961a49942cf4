import math
from pathlib import Path

import numpy as np
import pytest

from bench import ripple
from sim import edges, spice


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


@pytest.mark.parametrize("gains", [[-0.09e9 + 0.02j * 1e9, 0.03e9], [0.03e9, -0.09e9 + 0.02j * 1e9]])
def test_largest_gain_is_the_worst_magnitude_in_either_order(gains):
    assert ripple.largest_gain(gains) == pytest.approx(abs(-0.09e9 + 0.02e9j))


def test_largest_gain_refuses_nothing_or_a_garbled_gain():
    with pytest.raises(edges.MeasureError):
        ripple.largest_gain([])
    with pytest.raises(edges.MeasureError):
        ripple.largest_gain([0.03e9, complex(float("nan"), 0.0)])


def test_swing_amplitude_of_a_known_swing():
    # 2 mV at -40 dB on vreg is 20 uV; 20 GHz/V makes 400 kHz, so 400e3 / (2 pi 1e6 x 4e9) s at 1 MHz
    found = ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, 0.0, 4e9)
    assert found[0] == pytest.approx(400e3 / (2 * math.pi * 1e6 * 4e9))
    assert ripple.swing_amplitude(np.array([0.01]), np.array([2e6]), 20e9, 0.0, 4e9)[0] == pytest.approx(found[0] / 2)
    for direct in (-0.1e9, 0.1e9j):
        assert ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, direct, 4e9)[0] == pytest.approx(1.5 * found[0])


def test_swing_amplitude_adds_the_restorer_delay_as_a_time_error():
    base = ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, 0.0, 4e9)[0]
    for delay in (-40e-12, 40e-12j):
        found = ripple.swing_amplitude(np.array([0.01]), np.array([1e6]), 20e9, 0.0, 4e9, delay=delay)[0]
        assert found == pytest.approx(base + 40e-12 * 2e-3)


def rippled_vreg(amplitude, phase, fm=50e6, ring=4.02e9, stop=25e-9):
    """vreg with a ripple at fm and the ring's own 2 mV at its frequency, and the ring's rising edges."""
    times = np.linspace(0.0, stop, 400001)
    values = 0.48 + amplitude * np.sin(2 * math.pi * fm * (times - 2e-9) + phase) + 2e-3 * np.sin(2 * math.pi * ring * times + 0.4)
    return times, values, np.arange(0.1e-9, stop, 1 / ring)


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_waveform_ripple_reads_vreg_through_the_ring_ripple(phase):
    times, values, rising = rippled_vreg(40e-6, phase)
    found, error = ripple.waveform_ripple(times, values, rising, 50e6, 3e-9, 23e-9, origin=2e-9)
    assert abs(found) == pytest.approx(40e-6, rel=0.03)
    assert np.angle(found / np.exp(1j * (phase - math.pi / 2))) == pytest.approx(0.0, abs=0.03)
    assert error < 2e-6


def test_waveform_ripple_refuses_short_or_garbled_records():
    times, values, rising = rippled_vreg(40e-6, 0.0)
    with pytest.raises(edges.MeasureError):
        ripple.waveform_ripple(times, values, rising, 50e6, 3e-9, 13e-9)
    with pytest.raises(edges.MeasureError):
        ripple.waveform_ripple(times, values[:-1], rising, 50e6, 3e-9, 23e-9)
    with pytest.raises(edges.MeasureError):
        ripple.waveform_ripple(times, values, rising[:5], 50e6, 0.0, 25e-9)


def test_ring_level_is_the_middle_of_the_swing_in_the_window():
    times = np.linspace(0.0, 10e-9, 1001)
    values = 0.24 + 0.24 * np.sin(2 * math.pi * 4e9 * times) + (times > 8e-9) * 0.3
    assert ripple.ring_level(values, times, 1e-9, 7e-9) == pytest.approx(0.24, abs=1e-3)
    with pytest.raises(edges.MeasureError):
        ripple.ring_level(values, times, 11e-9, 12e-9)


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


class FakeRuns:
    """ngspice logs for the ac deck, one for each solver, and the record that a good run leaves."""

    def __init__(self, logs):
        self.logs = logs
        self.solvers = []

    def __call__(self, deck, folder, minutes=30):
        solver = "klu" if ".options klu" in Path(deck).read_text() else "sparse"
        self.solvers.append(solver)
        log = self.logs[solver]
        if log is None:
            raise spice.SimError("ripple_ac.sp: ngspice printed 'Error'")
        spice.check(log, Path(deck).name, deck=Path(deck).read_text())
        rows = [f"{f:.6e} {1e-3:.6e} {-1e-3:.6e}" for f in np.logspace(6, 8, 41)]
        (Path(folder) / "ripple_ac.txt").write_text("\n".join(rows) + "\n")
        return log


GOOD = "clk_dco_held = 1e-06\nlovat_run_complete\n"
TRANSIENT = "Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD


@pytest.fixture
def ac_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "prepare", lambda folder, point: Path(folder).mkdir(parents=True, exist_ok=True) or Path(folder))
    return tmp_path / "ripple_ac"


@pytest.mark.parametrize("logs, solvers", [({"sparse": GOOD, "klu": GOOD}, ["klu"]),
                                           ({"sparse": GOOD, "klu": TRANSIENT}, ["klu", "sparse"]),
                                           ({"sparse": GOOD, "klu": None}, ["klu", "sparse"])])
def test_the_ac_run_takes_the_first_solver_with_a_true_operating_point(ac_folder, monkeypatch, logs, solvers):
    runs = FakeRuns(logs)
    monkeypatch.setattr(spice, "run", runs)
    frequencies, transfer = ripple.small_signal(spice.corner("tt"), ac_folder, {"band": 1, "tap": 70, "word": 46})
    assert runs.solvers == solvers
    assert frequencies[0] == pytest.approx(1e6) and transfer[0] == pytest.approx(1e-3 - 1e-3j)


@pytest.mark.parametrize("logs", [{"sparse": TRANSIENT, "klu": TRANSIENT}, {"sparse": TRANSIENT, "klu": None},
                                  {"sparse": None, "klu": None}])
def test_the_ac_run_fails_without_a_true_operating_point(ac_folder, monkeypatch, logs):
    monkeypatch.setattr(spice, "run", FakeRuns(logs))
    with pytest.raises(spice.SimError):
        ripple.small_signal(spice.corner("tt"), ac_folder, {"band": 1, "tap": 70, "word": 46})
