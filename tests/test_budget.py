import math

import numpy as np
import pytest

from model import budget, response
from sim import edges


def first_order(gain):
    """Proportional loop with no latency or lag: E(z) = (1 - z^-1) / (1 - (1 - gain) z^-1)."""
    return response.Loop(kp=1.0, ki_ratio=0.0, latency=0, fine_tau=0.0, ndiv=16, f_out=4e9,
                         tdc_step=1e-12, dco_gain=gain * 4e9 ** 2 * 1e-12 / 16)


def write_raw(path, frequency, columns):
    names = ["frequency"] + list(columns)
    rows = [f"{k}\t{f:.9e}\n" + "".join(f"\t{columns[name][k]:.9e}\n" for name in columns) for k, f in enumerate(frequency)]
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(frequency)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    path.write_text("\n".join(head) + "\nValues:\n" + "".join(rows))
    return path


def spectra(frequency):
    flicker = 1e-10 * np.sqrt(1e4 / frequency)
    white = np.full_like(frequency, 3e-11)
    device = np.sqrt(flicker ** 2 + white ** 2)
    resistor = np.full_like(frequency, 1e-11)
    return {"onoise_spectrum": np.sqrt(device ** 2 + resistor ** 2), "onoise_n.xdco.nring1n": device,
            "onoise_n.xdco.nring1n_1overf": flicker, "onoise_n.xdco.nring1n_id": white,
            "onoise_r.xdco.rbias": resistor, "onoise_r.xdco.rbias_thermal": resistor}


def test_white_time_error_through_a_first_order_loop_has_its_closed_form():
    # White time error S0 over 0 to fref/2 through (1 - z^-1) / (1 - a z^-1) gives S0 fref / (1 + a).
    gain, density = 0.05, 1e-24
    loop = first_order(gain)
    f = np.geomspace(*budget.BAND, 20000)
    found = budget.rms(f, np.full_like(f, density), response.error_transfer(loop, f))
    expected = math.sqrt(density * loop.f_ref / (2 - gain))
    assert found == pytest.approx(expected, rel=2e-3)


def test_tdc_quantisation_through_a_first_order_loop():
    # Step^2/12 spread over 0 to fref/2, through gain z^-1 / (1 - a z^-1): variance step^2/12 x gain / (1 + a).
    gain = 0.05
    loop = first_order(gain)
    f = np.geomspace(*budget.BAND, 20000)
    tdc, _ = budget.quantisation(loop, f)
    found = budget.rms(f, tdc, response.jitter_transfer(loop, f))
    assert found == pytest.approx(math.sqrt(loop.tdc_step ** 2 / 12 * gain / (2 - gain)), rel=1e-2)


def test_fine_quantisation_is_one_lsb_of_time_a_period_over_root_twelve():
    loop = first_order(0.05)
    f = np.linspace(1.0, loop.f_ref / 2, 200001)
    _, fine = budget.quantisation(loop, f)
    lsb_time = loop.dco_gain / loop.f_out / loop.f_ref
    assert budget.rms(f, fine, np.ones_like(f)) == pytest.approx(lsb_time / math.sqrt(12), rel=1e-3)


def test_free_running_density_falls_with_the_square_of_offset():
    density = budget.time_error(1e-18, 0.0, np.array([1e6, 2e6]))
    assert density[0] / density[1] == pytest.approx(4.0)
    assert density[0] == pytest.approx(1e-18 / (2 * np.pi * 1e6) ** 2)
    assert budget.phase_noise(4e9, density[0]) == pytest.approx(10 * np.log10((2 * np.pi * 4e9) ** 2 * density[0] / 2))


def test_phase_steps_are_read_with_their_sign_and_size():
    period = 250e-12
    count = np.arange(200)
    kicks = np.array([10.3, 60.7, 120.5]) * period
    steps = np.array([0.3e-12, -0.6e-12, 0.15e-12])
    times = 1e-9 + count * period + (count[:, None] * period + 1e-9 > kicks[None, :]) @ steps
    found, found_period = budget.phase_steps(times, kicks)
    assert np.allclose(found, steps, atol=1e-16)
    assert found_period == pytest.approx(period, rel=1e-9)


def test_phase_steps_need_edges_after_each_kick():
    period = 250e-12
    times = np.arange(50) * period
    with pytest.raises(edges.MeasureError):
        budget.phase_steps(times, np.array([10.2, 48.9]) * period)


def test_fourier_fit_recovers_its_coefficients():
    phases = (np.arange(24) * 0.37) % 1.0
    values = 2.0 + 30 * np.sin(2 * np.pi * phases) - 5 * np.cos(4 * np.pi * phases)
    coefficients = budget.fourier_fit(phases, values)
    assert coefficients[0] == pytest.approx(2.0)
    assert coefficients[2] == pytest.approx(30.0)
    assert coefficients[3] == pytest.approx(-5.0)
    assert budget.fourier_value(coefficients, [0.25])[0] == pytest.approx(32.0 + 5.0)


def test_ring_noise_counts_white_by_mean_square_and_flicker_by_mean():
    # An ISF of one sine on ring3 and noise that does not move through the cycle: white gets A^2/2 on each node,
    # flicker cancels; an ISF of one constant gives flicker (h sqrt(F))^2.
    isf = np.zeros(2 * budget.HARMONICS + 1)
    isf[2] = 40.0
    instants = [[({"m": 1e-21}, {"m": 1e-15}) for _ in range(budget.NODES)] for _ in range(budget.INSTANTS)]
    delays = [0.0, 0.6, 0.2, 0.8, 0.4]
    white, flicker = budget.ring_noise(isf, delays, instants)
    assert white == pytest.approx(budget.NODES * 40.0 ** 2 / 2 * 1e-21)
    assert flicker == pytest.approx(0.0, abs=1e-12 * 40.0 ** 2 * 1e-15)
    isf[:] = 0.0
    isf[0] = 3.0
    white, flicker = budget.ring_noise(isf, delays, instants)
    assert flicker == pytest.approx(budget.NODES * 9.0 * 1e-15)


def test_device_spectra_split_flicker_and_keep_each_device_once(tmp_path):
    frequency = np.geomspace(1e4, 1e10, 13)
    _, total, devices = budget.device_spectra(write_raw(tmp_path / "node1.raw", frequency, spectra(frequency)))
    assert set(devices) == {"n.xdco.nring1n", "r.xdco.rbias"}
    assert np.allclose(devices["n.xdco.nring1n"][1], 1e-10 * np.sqrt(1e4 / frequency))
    assert np.allclose(total, spectra(frequency)["onoise_spectrum"])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    frequency = np.geomspace(1e4, 1e10, 13)
    with pytest.raises(edges.MeasureError):
        budget.device_spectra(tmp_path / "absent.raw")
    whole = write_raw(tmp_path / "whole.raw", frequency, spectra(frequency)).read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(whole[: len(whole) * 2 // 3])
    with pytest.raises(edges.MeasureError):
        budget.device_spectra(cut)
    bad = tmp_path / "bad.raw"
    for garbled in (f"0\t{frequency[0]:.9e}", f"0\tnan"), ("e-11", "x-11"):
        assert garbled[0] in whole
        bad.write_text(whole.replace(*garbled, 1))
        with pytest.raises(edges.MeasureError):
            budget.device_spectra(bad)
    columns = spectra(frequency)
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(edges.MeasureError):
        budget.device_spectra(write_raw(tmp_path / "unequal.raw", frequency, columns))
    del columns["onoise_spectrum"]
    with pytest.raises(edges.MeasureError):
        budget.device_spectra(write_raw(tmp_path / "no_total.raw", frequency, columns))
    only_total = {"onoise_spectrum": spectra(frequency)["onoise_spectrum"]}
    with pytest.raises(edges.MeasureError):
        budget.device_spectra(write_raw(tmp_path / "no_devices.raw", frequency, only_total))


def test_each_kick_carries_its_charge():
    times = np.array([3e-9, 4.5e-9])
    words = budget.kick_source(times).split("pwl(")[1].rstrip(")\n").split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(len(times) * budget.KICK_CHARGE, rel=1e-6)
    assert points[np.argmax(points[:, 1]), 0] == pytest.approx(times[0])


def test_node_delay_is_read_late_not_early():
    period = 250e-12
    samples = np.linspace(0, 40 * period, 40001)
    reference = edges.crossings(samples, np.sin(2 * np.pi * samples / period), 0.0)
    late = np.sin(2 * np.pi * (samples / period - 0.3))
    assert budget.rising_phase(samples, late, reference, period, 0.0) == pytest.approx(0.3, abs=1e-4)
    early = np.sin(2 * np.pi * (samples / period + 0.2))
    assert budget.rising_phase(samples, early, reference, period, 0.0) == pytest.approx(0.8, abs=1e-4)
