import math

import numpy as np
import pytest

from sim import edges, parameters, spice


def lagged_edges(tau, shift=60e6, f0=4e9, switch=4e-9, stop=12e-9):
    times = np.linspace(1e-9, stop, 400001)
    phase = parameters.phase_after_step(times, switch, f0, shift, tau, -4e9 * 1e-9 - 0.3)
    return np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, times)


def test_band_curve_recovers_a_quadratic():
    curve = lambda v: 4e9 + 20e9 * (v - 0.45) - 8e9 * (v - 0.45) ** 2
    points = [{"vreg": v, "f": curve(v)} for v in (0.38, 0.46, 0.57)]
    assert parameters.band_curve(points) == pytest.approx((4e9, 20e9, -8e9), rel=1e-6)


def test_band_curve_refuses_a_falling_band_or_two_points():
    with pytest.raises(spice.SimError):
        parameters.band_curve([{"vreg": v, "f": 5e9 - 1e9 * v} for v in (0.38, 0.46, 0.57)])
    with pytest.raises(spice.SimError):
        parameters.band_curve([{"vreg": v, "f": 1e9 * v} for v in (0.38, 0.46)])


@pytest.mark.parametrize("tau", [0.42e-9, 0.84e-9])
def test_fine_lag_recovers_a_first_order_lag_and_the_step(tau):
    found, f0, shift = parameters.fine_lag(lagged_edges(tau), 4e-9)
    assert found == pytest.approx(tau, rel=0.03)
    assert f0 == pytest.approx(4e9, rel=1e-6) and shift == pytest.approx(60e6, rel=0.01)


def test_fine_lag_of_a_pure_delay_is_the_delay():
    times = np.linspace(1e-9, 12e-9, 400001)
    phase = 4e9 * times + 60e6 * np.clip(times - 4.5e-9, 0, None)
    rising = np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, times)
    assert parameters.fine_lag(rising, 4e-9)[0] == pytest.approx(0.5e-9, rel=0.02)


def test_fine_lag_keeps_the_sign_of_a_falling_step():
    _, _, shift = parameters.fine_lag(lagged_edges(0.84e-9, shift=-40e6), 4e-9)
    assert shift == pytest.approx(-40e6, rel=0.02)


def test_fine_lag_refuses_a_step_outside_the_edges_or_none_at_all():
    with pytest.raises(edges.MeasureError):
        parameters.fine_lag(lagged_edges(0.84e-9), 9.99e-9)
    with pytest.raises(edges.MeasureError):
        parameters.fine_lag(lagged_edges(0.84e-9, shift=0.0), 4e-9)


def test_ladder_reading_takes_the_taps_from_their_offsets():
    vdd = 0.7
    lsb = (0.8205 - 0.5394) / 127 * vdd
    found = {"frac_tap0": (0.378 + 2 * lsb) / vdd, "frac_tap127": 0.574 / vdd, "vref_offset_lsb_tap0": 2.0,
             "vref_offset_lsb_tap64": -0.5, "vref_offset_lsb_tap127": 0.0, "pole_hz_tap63": 2000.0}
    values = parameters.ladder(found, vdd)
    assert values["ladder_v0"] == pytest.approx(0.378)
    assert values["ladder_v_step"] == pytest.approx((0.574 - 0.378) / 127)
    assert values["ladder_tau"] == pytest.approx(1 / (2 * math.pi * 2000.0))
    assert values["ladder_drift_v"] == pytest.approx(-0.5 * lsb)
    del found["pole_hz_tap63"]
    with pytest.raises(spice.SimError):
        parameters.ladder(found, vdd)


def test_tdc_pairing_follows_the_code_step():
    single = {"step_ps": 5.3, "code_step_ps": 5.4, "zero_ps": -2.2, "fitted": 4}
    paired = dict(single, code_step_ps=10.5)
    assert parameters.tdc(single)["tdc_paired"] == 0 and parameters.tdc(paired)["tdc_paired"] == 1
    assert parameters.tdc(single)["tdc_zero"] == pytest.approx(-2.2e-12)
    with pytest.raises(spice.SimError):
        parameters.tdc(dict(single, fitted=1))


def test_divider_reading_refuses_failed_restarts_and_no_limit():
    restart = {"restart_landing_min_ps_16": -151.0, "restart_landing_max_ps_16": 67.6, "restart_errors": 0}
    values = parameters.divider({"fmax_ghz": 11.15}, restart, 250e-12)
    assert values["div_restart_early"] == pytest.approx(-151e-12) and values["div_fmax"] == pytest.approx(11.15e9)
    assert values["div_restart_late"] == pytest.approx(67.6e-12 + 31.25e-12)
    with pytest.raises(spice.SimError):
        parameters.divider({"fmax_ghz": 11.15}, dict(restart, restart_errors=1), 250e-12)
    with pytest.raises(spice.SimError):
        parameters.divider({"fmax_ghz": 0.0}, restart, 250e-12)


def full_set():
    values = {key: 1.0 for key in parameters.KEYS}
    values["corner"] = "tt"
    return values


def test_parameter_file_round_trip(tmp_path):
    values = full_set() | {"tdc_step": 5.28e-12, "dco_b0_a1": 2.2e10}
    read = parameters.read(parameters.write(tmp_path / "lovat.params", values))
    assert read["tdc_step"] == pytest.approx(5.28e-12) and read["dco_b0_a1"] == pytest.approx(2.2e10)
    assert read["corner"] == "tt" and set(read) == set(parameters.KEYS)


def test_parameter_file_refuses_missing_unknown_and_garbled_keys(tmp_path):
    values = full_set()
    del values["tdc_zero"]
    with pytest.raises(spice.SimError):
        parameters.write(tmp_path / "a.params", values)
    with pytest.raises(spice.SimError):
        parameters.write(tmp_path / "b.params", full_set() | {"tdc_gain": 1.0})
    with pytest.raises(spice.SimError):
        parameters.write(tmp_path / "c.params", full_set() | {"ldo_tau": float("nan")})
    path = parameters.write(tmp_path / "d.params", full_set())
    path.write_text(path.read_text().replace("ldo_tau 1", "ldo_tau one"))
    with pytest.raises(spice.SimError):
        parameters.read(path)
    path.write_text(path.read_text().replace("ldo_tau one\n", ""))
    with pytest.raises(spice.SimError):
        parameters.read(path)


def release_found(opened, held):
    found = {}
    for case, first, late in zip(parameters.LADDER_CASES, opened, held):
        found[f"error_opened_lsb_{case}"] = first
        found[f"error_held_lsb_{case}"] = late
    return found


def test_ladder_release_takes_the_worst_magnitude_and_the_worst_residual():
    vdd = 0.7
    lsb = (0.8205 - 0.5394) / 127 * vdd
    found = parameters.ladder_release(release_found([0.02, -0.09], [0.05, -0.03]), vdd)
    assert found["worst_lsb"] == pytest.approx(0.09)
    assert found["ladder_release_v"] == pytest.approx(0.05 * lsb)
    # the same figures with the cases swapped, and a residual that is worst when negative
    found = parameters.ladder_release(release_found([-0.09, 0.02], [-0.06, 0.05]), vdd)
    assert found["worst_lsb"] == pytest.approx(0.09)
    assert found["ladder_release_v"] == pytest.approx(-0.06 * lsb)
    assert parameters.ladder_release(release_found([0.01, 0.0], [0.0, -0.12]), vdd)["worst_lsb"] == pytest.approx(0.12)


def test_ladder_release_refuses_a_missing_or_garbled_case():
    found = release_found([0.02, -0.09], [0.05, -0.03])
    del found["error_held_lsb_down_top"]
    with pytest.raises(spice.SimError, match="error_held_lsb_down_top"):
        parameters.ladder_release(found, 0.7)
    with pytest.raises(spice.SimError):
        parameters.ladder_release(release_found([0.02, float("nan")], [0.05, -0.03]), 0.7)


def test_ladder_cut_keeps_the_two_cases_and_drops_the_long_runs():
    text = spice.edited((spice.ROOT / "tb" / "ladder.sp").read_text(), parameters.LADDER_CUT)
    assert "foreach index 3 4" in text and "error_held_lsb_$case" in text
    assert "error_5tau" not in text and "noise v(" not in text and text.rstrip().endswith(".end")
    assert "pole_hz_tap$tap" in text and "frac_tap$tap" in text
    assert {"up_bottom", "down_top"} == set(parameters.LADDER_CASES)


def test_ladder_levels_take_the_end_taps_and_the_offset_at_tap_63():
    vdd = 0.665
    lsb = (0.8205 - 0.5394) / 127 * vdd
    found = {"tap0_v": 0.3587, "tap127_v": 0.5456, "vref_offset_lsb_tap63": -0.034, "pole_hz_tap63": 1450.0}
    values = parameters.ladder_levels(found, vdd)
    assert values["ladder_v0"] == pytest.approx(0.3587)
    assert values["ladder_v_step"] == pytest.approx((0.5456 - 0.3587) / 127)
    assert values["ladder_tau"] == pytest.approx(1 / (2 * math.pi * 1450.0))
    assert values["ladder_drift_v"] == pytest.approx(-0.034 * lsb)


@pytest.mark.parametrize("change", [{"tap127_v": 0.3}, {"tap0_v": float("nan")}, {"pole_hz_tap63": -5.0}, {"tap127_v": 0.9}])
def test_ladder_levels_refuse_falling_taps_a_bad_pole_or_a_missing_figure(change):
    found = {"tap0_v": 0.3587, "tap127_v": 0.5456, "vref_offset_lsb_tap63": -0.034, "pole_hz_tap63": 1450.0} | change
    with pytest.raises(spice.SimError):
        parameters.ladder_levels(found, 0.665)
    del found["vref_offset_lsb_tap63"]
    with pytest.raises(spice.SimError):
        parameters.ladder_levels(found, 0.665)


def test_fine_pair_from_both_steps_of_a_known_ring():
    # 4.1 GHz at word 0, 0.035% of f slower a word, 64 ps of lag one way and 80 ps the other
    fast, gain = 4.1e9, -4.1e9 * 3.5e-4
    slow = fast + 127 * gain
    up = parameters.fine_lag(lagged_edges(64e-12, shift=slow - fast, f0=fast), 4e-9)
    down = parameters.fine_lag(lagged_edges(80e-12, shift=fast - slow, f0=slow), 4e-9)
    found = parameters.fine_pair(up, down)
    assert found["dco_fine_rel"] == pytest.approx(gain / ((fast + slow) / 2), rel=0.01)
    assert found["dco_fine_tau"] == pytest.approx(72e-12, rel=0.1)


def test_fine_pair_refuses_steps_of_the_wrong_sense_in_either_order():
    up, down = (64e-12, 4.1e9, -180e6), (80e-12, 3.92e9, 180e6)
    assert parameters.fine_pair(up, down)["dco_fine_rel"] < 0
    with pytest.raises(spice.SimError):
        parameters.fine_pair(down, up)
    with pytest.raises(spice.SimError):
        parameters.fine_pair(up, (80e-12, 3.92e9, -180e6))


def test_scaled_bands_keep_the_measured_curve_and_pass_through_each_probe():
    curve = (4.0e9, 20e9, -2e9)
    at = lambda coefficients, vreg: sum(a * (vreg - 0.45) ** k for k, a in enumerate(coefficients))
    probes = {0: (0.47, 4.4e9), 1: (0.47, at(curve, 0.47)), 2: (0.47, 3.3e9), 3: (0.471, 2.9e9)}
    values = parameters.scaled_bands({1: curve}, probes, 1)
    fits = {band: tuple(values[f"dco_b{band}_a{k}"] for k in range(3)) for band in range(4)}
    assert fits[1] == curve
    for band in (0, 2, 3):
        assert at(fits[band], probes[band][0]) == pytest.approx(probes[band][1], rel=1e-9)
        assert fits[band][1] / fits[band][0] == pytest.approx(curve[1] / curve[0])
    assert fits[0][0] > fits[1][0] > fits[2][0] > fits[3][0]
    with pytest.raises(spice.SimError):
        parameters.scaled_bands({1: curve}, probes | {2: (0.47, 0.0)}, 1)


def test_ramp_cuts_fit_their_decks():
    levels = spice.edited((spice.ROOT / "tb" / "ladder.sp").read_text(), parameters.LADDER_LEVELS_CUT)
    assert "echo tap0_v" in levels and "pole_hz_tap63" in levels and "tran" not in levels.split(".control")[1]
    release = spice.edited((spice.ROOT / "tb" / "ladder.sp").read_text(), parameters.LADDER_RELEASE_CUT)
    assert "foreach index 1\n" in release and "ac dec" not in release and "error_held_lsb_$case" in release
    ldo = spice.edited((spice.ROOT / "tb" / "ldo.sp").read_text(), parameters.LDO_STEP_CUT)
    assert "tau_ns_tap$tap" in ldo and "noise v(" not in ldo and "ac dec" not in ldo and "held_ratio" not in ldo
    assert spice.power_up(ldo, "ldo.sp")
    tdc = spice.edited((spice.ROOT / "tb" / "tdc.sp").read_text(), parameters.TDC_RAMP_CUT)
    assert "foreach planned -160p -12p 8p\n" in tdc
