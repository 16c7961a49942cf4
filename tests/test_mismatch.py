import numpy as np
import pytest

from bench import mismatch
from sim import edges, spice

PS = 1e-12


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


def ramp_thresholds():
    return np.linspace(100 * PS, -95 * PS, 40)


def test_staircase_zero_sits_between_the_20th_and_21st_thresholds():
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = 3 * PS, -1 * PS
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    thresholds[39] = -np.inf
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    assert mismatch.staircase_zero(thresholds[::-1], 0.0) == pytest.approx(1 * PS)


def test_staircase_zero_takes_the_thresholds_in_order_of_height():
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = -1 * PS, 3 * PS
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)
    thresholds[[5, 30]] = thresholds[[30, 5]]
    assert mismatch.staircase_zero(thresholds, 0.0) == pytest.approx(1 * PS)


def test_staircase_zero_of_a_wide_code_with_two_taps_tied_below_it():
    # code 0 from -11.2 to -0.5 ps, with codes +1 and +2 starting together at -11.2 ps
    thresholds = ramp_thresholds()
    thresholds[[19, 20, 21]] = -0.5 * PS, -11.2 * PS, -11.2 * PS
    thresholds[22:] = np.linspace(-20 * PS, -95 * PS, 18)
    assert mismatch.staircase_zero(thresholds, -3 * PS) == pytest.approx(-5.85 * PS)


@pytest.mark.parametrize("change", [
    lambda t: t[:39],
    lambda t: np.append(t, 0.0),
    lambda t: np.where(np.arange(40) == 7, np.nan, t),
    lambda t: np.where(np.arange(40) == 0, np.inf, t),
    lambda t: np.where(np.arange(40) >= 20, -np.inf, t),
    lambda t: t + 60 * PS,
    lambda t: t - 60 * PS,
    lambda t: ["early"] * 40,
])
def test_staircase_zero_refuses_missing_garbled_or_distant_thresholds(change):
    thresholds = ramp_thresholds()
    thresholds[[19, 20]] = 3 * PS, -1 * PS
    with pytest.raises(edges.MeasureError):
        mismatch.staircase_zero(change(thresholds), 0.0)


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


RAW = """Title: lovat TDC mismatch run
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 3
Variables:
	0	time	time
	1	v(tdc.line0)	voltage
	2	v(ntdc.nline0n#di)	voltage
	3	i(vsup)	current
	4	v(xrefdriver.n_m1_g)	voltage
Values:
 0	0.000000000000000e+00
	0.0
	0.0
	1e-6
	0.0
 1	2.000000000000000e-11
	0.5
	0.4
	2e-6
	0.7
 2	4.000000000000000e-11
	0.69
	0.6
	3e-6
	0.7
"""


def test_raw_voltages_reads_node_voltages_only():
    times, nodes = mismatch.raw_voltages(RAW)
    assert times == pytest.approx([0.0, 20 * PS, 40 * PS])
    assert set(nodes) == {"tdc.line0", "xrefdriver.n_m1_g"}
    assert nodes["tdc.line0"] == pytest.approx([0.0, 0.5, 0.69])


@pytest.mark.parametrize("raw", [
    "",
    RAW.replace("Values:\n", ""),
    RAW.replace("No. Points: 3", "No. Points: 4"),
    RAW.replace("Flags: real", "Flags: complex"),
    RAW.replace("\t0.69\n", "\tnan0.69\n"),
    RAW.replace("\t1\tv(tdc.line0)\tvoltage\n", ""),
    RAW.replace("v(tdc.line0)", "i(tdc.line0)").replace("v(xrefdriver.n_m1_g)", "i(x)"),
])
def test_raw_voltages_refuse_a_garbled_file(raw):
    with pytest.raises(spice.SimError):
        mismatch.raw_voltages(raw)


def test_settled_state_is_the_first_still_mark_from_300_ps():
    times = np.arange(0, 501, 20) * PS
    still = np.full(len(times), 0.7)
    late = np.where(times < 350 * PS, 0.0, 0.7)
    # moves by 10 mV a mark, within the 20 mV allowed
    drifting = 0.01 * np.arange(len(times))
    found_at, state = mismatch.settled_state(times, {"a": still, "b": late, "c": drifting})
    assert found_at == pytest.approx(360 * PS)
    assert state == pytest.approx({"a": 0.7, "b": 0.7, "c": 0.18})
    found_at, _ = mismatch.settled_state(times, {"a": still})
    assert found_at == pytest.approx(300 * PS)


def test_settled_state_refuses_a_power_up_that_never_settles():
    times = np.arange(0, 501, 20) * PS
    ringing = 0.35 + 0.3 * (-1) ** np.arange(len(times))
    with pytest.raises(edges.MeasureError):
        mismatch.settled_state(times, {"a": np.full(len(times), 0.7), "b": ringing})
    # still from 420 ps, which leaves less than 100 ps of the run to show it
    late = np.where(times < 410 * PS, 0.0, 0.7)
    with pytest.raises(edges.MeasureError):
        mismatch.settled_state(times, {"a": late})
    with pytest.raises(edges.MeasureError):
        mismatch.settled_state(times[:1], {"a": np.full(1, 0.7)})
    with pytest.raises(edges.MeasureError):
        mismatch.settled_state(times[:18], {"a": np.full(18, 0.7)})


def test_seed_stop_follows_the_lead():
    nominal = {"clocks": np.array([190 * PS, 185 * PS]), "lead": 23 * PS}
    assert mismatch.seed_stop(nominal, 23 * PS, 80 * PS) == pytest.approx(270 * PS)
    assert mismatch.seed_stop(nominal, 30 * PS, 80 * PS) == pytest.approx(277 * PS)
    assert mismatch.seed_stop(nominal, 16 * PS, 80 * PS) == pytest.approx(263 * PS)


def synthetic_run(phase=-4 * PS, step=5 * PS, stuck=None):
    """Waves of a seed run with known edges: ref at 50 ps, div_clk phase earlier, line k at 60 ps + phase + k steps,
    the even clock at 150 ps and the odd one at 146 ps, and the bits the apertures of 8 ps and -3 ps give."""
    times = np.arange(0, 300 * PS, 0.5 * PS)
    rise = lambda at: 0.7 / (1 + np.exp(-(times - at) / (2 * PS)))
    fall = lambda at: 0.7 - rise(at)
    clocks = (150 * PS, 146 * PS)
    waves = [rise(50 * PS), rise(50 * PS + phase), rise(clocks[0]), rise(clocks[1])]
    taps = [60 * PS + phase + k * step for k in range(40)]
    waves += [fall(at) if k % 2 == 0 else rise(at) for k, at in enumerate(taps)]
    passed = [taps[k] - clocks[k % 2] < (8 * PS if k % 2 == 0 else -3 * PS) for k in range(40)]
    # q_k is high for a passed even tap and a failed odd one, and starts low on every tap
    bits = [int(p ^ (k & 1)) for k, p in enumerate(passed)]
    waves += [rise(clocks[k % 2] + 30 * PS) if bit else np.zeros_like(times) for k, bit in enumerate(bits)]
    if stuck is not None:
        waves[4 + 40 + stuck] = np.where(times > clocks[0], 0.35, 0.0)
    return times, np.array(waves), np.array(taps), bits


def test_timing_finds_known_edges_and_bits():
    times, waves, taps, bits = synthetic_run()
    run = mismatch.timing(times, waves, 0.35)
    assert run["phase"] == pytest.approx(-4 * PS, abs=0.01 * PS)
    assert run["clocks"] == pytest.approx([150 * PS, 146 * PS], abs=0.01 * PS)
    assert run["taps"][:20] == pytest.approx(taps[:20], abs=0.01 * PS)
    assert run["word"] == bits and all(run["settled"]) and run["before"] == [0] * 40
    assert mismatch.decode(run["word"]) == sum(taps[k] - (150, 146)[k % 2] * PS < (8, -3)[k % 2] * PS for k in range(40)) - 20


def test_timing_marks_a_bit_left_at_mid_rail():
    times, waves, _, _ = synthetic_run(stuck=21)
    run = mismatch.timing(times, waves, 0.35)
    assert run["settled"][21] is False and sum(run["settled"]) == 39


def test_timing_refuses_a_missing_clock():
    times, waves, _, _ = synthetic_run()
    waves[2] = 0.0
    with pytest.raises(edges.MeasureError):
        mismatch.timing(times, waves, 0.35)


def test_disagreement_is_the_distance_of_a_contrary_bit():
    times, waves, _, _ = synthetic_run()
    run = mismatch.timing(times, waves, 0.35)
    even, odd = np.full(40, 8 * PS), np.full(40, -3 * PS)
    apertures = np.where(np.arange(40) % 2 == 0, even, odd)
    assert mismatch.disagreement(run, apertures, apertures) == 0.0
    # Every flop starts with q low, so the even taps are judged failed and the odd ones passed. A model 3 ps early
    # on the even taps fails tap 20, whose line edge is 6 ps after its clock, 1 ps from the model's aperture.
    earlier = apertures - np.where(np.arange(40) % 2 == 0, 3 * PS, 0.0)
    assert mismatch.disagreement(run, apertures, earlier) == pytest.approx(1 * PS, abs=0.02 * PS)
    assert mismatch.disagreement(run, earlier, apertures) == 0.0


def test_disagreement_counts_an_unsettled_bit_by_its_distance():
    times, waves, taps, _ = synthetic_run(stuck=21)
    run = mismatch.timing(times, waves, 0.35)
    apertures = np.where(np.arange(40) % 2 == 0, 8 * PS, -3 * PS)
    assert mismatch.disagreement(run, apertures, apertures) == pytest.approx(abs(-3 * PS - (taps[21] - 146 * PS)), abs=0.02 * PS)
