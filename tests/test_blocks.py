import threading

import numpy as np
import pytest

from bench import blocks
from model import response
from model.loop import reset_kp
from sim import edges, spice, tuning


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


def curve(band, low, middle, high):
    return [{"band": band, "tap": tap, "f": f} for tap, f in zip((0, 64, 127), (low, middle, high))]


def test_codes_pick_the_band_whose_tap_is_nearest_mid_range():
    curves = {0: curve(0, 2.4e9, 4.6e9, 6.8e9), 1: curve(1, 2.0e9, 3.6e9, 5.6e9)}
    assert blocks.codes_for(4.6e9, curves) == (0, 64)
    band, tap = blocks.codes_for(3.6e9, curves)
    assert (band, tap) == (1, 64)
    assert blocks.codes_for(2.2e9, curves)[0] == 1
    with pytest.raises(spice.SimError):
        blocks.codes_for(7.0e9, curves)


def test_fine_word_between_the_ends():
    assert blocks.fine_word(4.0e9, 4.05e9, 3.95e9) == 64
    assert blocks.fine_word(4.1e9, 4.05e9, 3.95e9) == 0
    with pytest.raises(spice.SimError):
        blocks.fine_word(4.0e9, 3.95e9, 4.05e9)


def test_band_taps_keep_every_band_that_reaches_the_target():
    curves = {0: curve(0, 3.6e9, 6.6e9, 10.4e9), 1: curve(1, 2.8e9, 4.6e9, 7.4e9), 2: curve(2, 2.4e9, 3.9e9, 6.0e9),
              3: curve(3, 4.1e9, 4.8e9, 6.8e9)}
    # band 0 between taps 0 and 64 (64 x 0.4 / 3.0), band 1 the same (64 x 1.2 / 1.8), band 2 between 64 and 127
    assert blocks.band_taps(4.0e9, curves) == {0: 9, 1: 43, 2: 67}
    assert blocks.codes_for(4.0e9, curves) == (2, 67)
    assert blocks.band_taps(11.0e9, curves) == {}


def test_band_taps_refuse_a_short_or_falling_curve():
    with pytest.raises(spice.SimError):
        blocks.band_taps(4.0e9, {0: curve(0, 3.6e9, 6.6e9, 10.4e9)[:2]})
    with pytest.raises(spice.SimError):
        blocks.band_taps(4.0e9, {0: curve(0, 3.6e9, 6.6e9, 10.4e9), 1: curve(1, 2.8e9, float("nan"), 7.4e9)})


def test_end_gain_from_the_fine_words_ends():
    found = blocks.end_gain(1, 40, 4.0635e9, 3.9365e9)
    assert found["gain"] == pytest.approx(-1.0e6) and found["f"] == pytest.approx(4.0e9)
    assert (found["band"], found["tap"], found["fast"], found["slow"]) == (1, 40, 4.0635e9, 3.9365e9)
    with pytest.raises(spice.SimError):
        blocks.end_gain(1, 40, 3.9365e9, 4.0635e9)


def ends_bench(monkeypatch, share=0.0004):
    """tune_point on a ring whose word 64 runs at 4.0 GHz x (1 + (tap - 40) / 100) in band 0 and 1% lower a band
    above, with the fine word share of f an LSB."""
    made = []

    def tune_point(point, folder, band, tap, word, guess=None, stop=tuning.TUNE_STOP):
        made.append((folder.name, band, tap, word, guess, stop))
        middle = 4.0e9 * (1 + (tap - 40) / 100) * (1 - 0.01 * band)
        return {"band": band, "tap": tap, "word": word, "f": middle * (1 - share * (word - 64)), "vreg": 0.45}

    monkeypatch.setattr(blocks, "tune_point", tune_point)
    return made


def test_band_ends_run_each_bands_ends_once_and_reuse_the_tunings(monkeypatch, tmp_path):
    made = ends_bench(monkeypatch)
    curves = {0: curve(0, 2.4e9, 4.6e9, 6.8e9), 1: curve(1, 2.0e9, 3.6e9, 5.6e9), 3: curve(3, 1.4e9, 2.6e9, 4.1e9)}
    taps = blocks.band_taps(4.0e9, curves)
    # band 0 at 64 x 1.6 / 2.2, band 1 at 64 + 63 x 0.4 / 2.0, band 3 at 64 + 63 x 1.4 / 1.5
    assert taps == {0: 47, 1: 77, 3: 123}
    held = [{"band": 1, "tap": 77, "word": 0, "f": 4.3e9}, {"band": 1, "tap": 77, "word": 127, "f": 3.8e9},
            {"band": 3, "tap": 123, "word": 127, "f": 4.0e9}]
    gains, runs = blocks.band_ends(None, tmp_path, curves, held)
    assert sorted(one[:4] for one in made) == [("b0_t47_f0", 0, 47, 0), ("b0_t47_f127", 0, 47, 127), ("b3_t123_f0", 3, 123, 0)]
    assert [one[4] for one in made] == pytest.approx([4.4e9] * 3) and len(runs) == 3
    assert {one[5] for one in made} == {tuning.TUNE_STOP}
    assert list(gains) == [0, 1, 3]
    middle = 4.0e9 * 1.07
    assert gains[0]["gain"] == pytest.approx(-0.0004 * middle, rel=1e-9)
    assert gains[0]["f"] == pytest.approx(middle * (1 + 0.0004 * 0.5), rel=1e-12)
    assert gains[1]["gain"] == pytest.approx(-0.5e9 / 127) and gains[1]["f"] == pytest.approx(4.05e9)
    assert gains[3]["slow"] == 4.0e9


def test_band_curves_run_each_band_from_the_top_tap_down_over_the_window_given(monkeypatch, tmp_path):
    made = ends_bench(monkeypatch)
    curves = blocks.band_curves(None, tmp_path, stop=12e-9)
    assert [one[2] for one in made] == [127] * 4 + [64] * 4 + [0] * 4 and {one[5] for one in made} == {12e-9}
    assert [one[4] for one in made[4:8]] == pytest.approx([1.05 * curves[band][2]["f"] for band in range(4)])
    assert [one["tap"] for one in curves[2]] == [0, 64, 127] and curves[2][1]["f"] == pytest.approx(4.0e9 * 1.24 * 0.98)


def test_band_ends_fail_where_the_fine_word_does_not_slow_the_ring(monkeypatch, tmp_path):
    ends_bench(monkeypatch, share=-0.0004)
    with pytest.raises(spice.SimError):
        blocks.band_ends(None, tmp_path, {0: curve(0, 2.4e9, 4.6e9, 6.8e9)}, [])


# A fine LSB of 1.6 MHz at 4.0 GHz with a 4 ps TDC step moves the divided edge by 0.4 TDC LSBs in a reference period,
# and 0.8 MHz by 0.2. At Kp 3 x 2^2 / 16 those are loop gains of 0.3 and 0.15 at unit norm: the gain step ramps
# int(32 / 1.2) = 26 and int(32 / 0.6) = 53 cycles and reads norm 26 x 224 / 256 = 22 (below 24, so 24 is set) and 46.
RESET_BANDS = {0: {"band": 0, "tap": 9, "gain": -1.6e6, "f": 4.0e9}, 2: {"band": 2, "tap": 67, "gain": -0.8e6, "f": 4.0e9}}


def test_reset_loops_read_and_set_the_norm_as_lovat_cal_does():
    rows = blocks.reset_loops(RESET_BANDS, 4e-12, 0.5e-9, (3, 2))
    fast, slow = rows[0], rows[2]
    assert fast["per_lsb"] == pytest.approx(0.4) and slow["per_lsb"] == pytest.approx(0.2)
    assert fast["unit_gain"] == pytest.approx(0.3) and slow["unit_gain"] == pytest.approx(0.15)
    assert (fast["read"], fast["norm"], fast["measured"]) == (22, 24, False)
    assert (slow["read"], slow["norm"], slow["measured"]) == (46, 46, True)
    assert fast["margin"] == pytest.approx(22 / 24) and slow["margin"] == pytest.approx(46 / 24)
    assert fast["loop_gain"] == pytest.approx(0.3 * 24 / 64) and slow["loop_gain"] == pytest.approx(0.15 * 46 / 64)
    assert fast["fine_share"] == pytest.approx(0.0004) and slow["fine_share"] == pytest.approx(0.0002)
    normed = response.Loop(dco_gain=0.8e6, tdc_step=4e-12, kp=0.75 * 46 / 64, fine_tau=0.5e-9)
    assert slow["bandwidth"] == pytest.approx(response.bandwidth(normed), rel=1e-9)
    assert slow["unit_bandwidth"] == pytest.approx(response.bandwidth(response.Loop(dco_gain=0.8e6, tdc_step=4e-12, kp=0.75,
                                                                                     fine_tau=0.5e-9)), rel=1e-9)
    assert fast["unit_bandwidth"] > 2 * fast["bandwidth"]
    held = response.Loop(dco_gain=1.6e6, tdc_step=4e-12, kp=0.75 * 24 / 64, fine_tau=0.5e-9)
    assert fast["bandwidth"] == pytest.approx(response.bandwidth(held), rel=1e-9)
    assert slow["read_bandwidth"] == slow["bandwidth"] and slow["read_peaking"] == slow["peaking"]
    at_read = response.Loop(dco_gain=1.6e6, tdc_step=4e-12, kp=0.75 * 22 / 64, fine_tau=0.5e-9)
    assert fast["read_bandwidth"] == pytest.approx(response.bandwidth(at_read), rel=1e-9)
    assert fast["read_bandwidth"] < fast["bandwidth"]
    assert fast["unit_peaking"] > 2.5 > fast["peaking"]


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_reset_figures_take_the_worst_band_in_either_order(order):
    bands = {band: RESET_BANDS[band] for band in order}
    rows = blocks.reset_loops(bands, 4e-12, 0.5e-9, (3, 2))
    assert list(rows) == [0, 2] and rows[0]["tap"] == 9 and rows[2]["tap"] == 67
    figures = blocks.reset_figures(rows)
    # the band held to NORM_MIN runs faster, and the slower loop peaks more
    assert rows[0]["bandwidth"] > rows[2]["bandwidth"] and rows[2]["peaking"] > rows[0]["peaking"]
    assert figures == {"bw_min": rows[2]["bandwidth"], "bw_max": rows[0]["bandwidth"], "peaking": rows[2]["peaking"],
                       "margin": pytest.approx(22 / 24)}
    swapped = {0: RESET_BANDS[0] | {"gain": -0.8e6}, 2: RESET_BANDS[2] | {"gain": -1.6e6}}
    flipped = blocks.reset_figures(blocks.reset_loops(swapped, 4e-12, 0.5e-9, (3, 2)))
    assert flipped == figures


def test_reset_loops_refuse_missing_or_garbled_inputs():
    with pytest.raises(spice.SimError):
        blocks.reset_loops({}, 4e-12, 0.5e-9, (3, 2))
    with pytest.raises(spice.SimError):
        blocks.reset_loops(RESET_BANDS, 0.0, 0.5e-9, (3, 2))
    with pytest.raises(spice.SimError):
        blocks.reset_loops(RESET_BANDS, 4e-12, float("nan"), (3, 2))
    with pytest.raises(spice.SimError):
        blocks.reset_loops({0: RESET_BANDS[0] | {"gain": 1.6e6}}, 4e-12, 0.5e-9, (3, 2))
    with pytest.raises(spice.SimError):
        blocks.reset_loops({0: RESET_BANDS[0] | {"f": float("nan")}}, 4e-12, 0.5e-9, (3, 2))


def test_reset_lines_give_one_line_a_band_and_the_four_figures():
    rows = blocks.reset_loops(RESET_BANDS, 4e-12, 0.5e-9, (3, 2))
    lines = blocks.reset_lines(4e-12, 0.5e-9, (3, 2), rows, [{}, {}])
    assert "Kp, 3 x 2^2 / 16" in lines[0] and "2 runs" in lines[0] and "TDC step 4.00 ps" in lines[0]
    assert lines[1].startswith("  band 0, tap 9: fine gain 0.0400% of 4.000 GHz, loop gain 0.300 a cycle at unit norm (64), "
                               "the gain step reads norm 22, norm 24 set after a failed step, margin 0.917")
    assert lines[2].startswith("  band 2, tap 67: fine gain 0.0200%") and "norm 46, norm 46 set, margin 1.917" in lines[2]
    assert lines[3:] == [f"reset_bw_min_mhz = {rows[2]['bandwidth'] / 1e6:.3f}", f"reset_bw_max_mhz = {rows[0]['bandwidth'] / 1e6:.3f}",
                         f"reset_peaking_db = {rows[2]['peaking']:.3f}", "reset_norm_margin = 0.917"]
    # the handover table reads the bench's own Kp from its log, which must name one
    assert response.KP_LINE.findall("\n".join(lines)) == []


def test_lag_steps_switch_the_first_coarse_fine_line():
    assert blocks.lag_jobs(None, None, {"band": 1, "tap": 40, "word": 70})[0] == ((70, 0), (0, 70))
    assert blocks.lag_jobs(None, None, {"band": 1, "tap": 40, "word": 9})[0] == ((9, 73), (73, 9))


def test_predicted_step_of_a_proportional_loop_has_its_closed_form():
    loop = response.Loop(kp=1.0, ki_ratio=0.0, latency=0, fine_tau=0.0, ndiv=16, f_out=4e9, tdc_step=1e-12,
                         dco_gain=0.2 * 4e9 ** 2 * 1e-12 / 16)
    found = blocks.predicted_step(loop, 12, 60e-12)
    assert found == pytest.approx(60e-12 * 0.8 ** np.arange(12), abs=1e-16)


def test_predicted_step_of_the_loop_as_built_settles():
    found = blocks.predicted_step(response.Loop(), 200, 60e-12)
    assert found[:3] == pytest.approx([60e-12] * 3, rel=1e-6)
    assert abs(found[-1]) < 1e-12


def test_step_error_in_both_orders_and_on_a_short_record():
    model = [60e-12, 60e-12, 50e-12, 30e-12, 10e-12]
    prediction = [60e-12, 60e-12, 48e-12, 33e-12, 10e-12, 0.0]
    assert blocks.step_error(model, prediction, 60e-12) == pytest.approx(0.05)
    assert blocks.step_error(prediction[:5], model, 60e-12) == pytest.approx(0.05)
    with pytest.raises(edges.MeasureError):
        blocks.step_error(model[:3], prediction, 60e-12)
    with pytest.raises(edges.MeasureError):
        blocks.step_error(model + [float("nan")], prediction + [0.0], 60e-12)


def test_band_choice_is_the_band_sar_on_its_probes():
    # a higher band is slower: the SAR keeps a bit while the probe is still too fast
    assert blocks.band_choice({0: 4.4e9, 1: 3.8e9, 2: 3.3e9, 3: 2.9e9}) == 0
    assert blocks.band_choice({0: 5.9e9, 1: 4.9e9, 2: 4.2e9, 3: 3.6e9}) == 2
    assert blocks.band_choice({0: 7.1e9, 1: 6.0e9, 2: 5.1e9, 3: 4.3e9}) == 3
    assert blocks.band_choice({0: 5.2e9, 1: 4.3e9, 2: 3.7e9, 3: 3.2e9}) == 1
    with pytest.raises(KeyError):
        blocks.band_choice({0: 5.2e9, 1: 4.3e9})


def test_tap_at_finds_the_tap_nearest_the_target_on_the_fit():
    values = {"ladder_v0": 0.36, "ladder_v_step": 0.0015, "ladder_drift_v": 0.0, "ldo_offset": -0.002,
              "dco_b2_a0": 3.0e9, "dco_b2_a1": 20e9, "dco_b2_a2": 0.0}
    # 4.0 GHz needs vreg = 0.5 V, that is vref 0.502 V, tap 94.67
    assert blocks.tap_at(values, 2) == 95
    assert blocks.tap_at(values | {"dco_b2_a0": 2.0e9}, 2) == 127


def test_schedule_passes_results_on_and_charges_each_part_its_own_runs():
    schedule = blocks.Schedule(4)
    both_running = threading.Barrier(2, timeout=30)

    def side(seconds):
        both_running.wait()
        tuning.parallel([lambda: spice.charge(seconds), lambda: spice.charge(2 * seconds)])
        return seconds

    first = schedule.add("first", lambda: side(1.0))
    second = schedule.add("second", lambda: side(0.5))
    total = schedule.add(None, lambda one, other: spice.charge(7.0) or one + other, first, second)
    last = schedule.add("last", lambda total: spice.charge(total) or total, total)
    assert schedule.finish() == []
    assert last.result() == 1.5
    ledgers = schedule.ledgers()
    assert list(ledgers) == ["first", "second", "last"]
    assert [(ledger.runs, ledger.seconds) for ledger in ledgers.values()] == [(2, 3.0), (2, 1.5), (1, 1.5)]


@pytest.mark.parametrize("late", ["first", "second"])
def test_schedule_keeps_every_failure_in_order_and_starts_nothing_after_one(late):
    schedule = blocks.Schedule(4)
    all_running, ran = threading.Barrier(3, timeout=30), []

    def fail(name, error):
        all_running.wait()
        # the part named late fails only once the other one has
        if name == late:
            schedule.failed.wait(30)
        raise error

    def waits():
        all_running.wait()
        schedule.failed.wait(30)
        ran.append("waits")

    first = schedule.add("first", lambda: fail("first", spice.SimError("first failed")))
    schedule.add("second", lambda: fail("second", edges.MeasureError("second failed")))
    schedule.add("needs first", lambda found: ran.append("needs first"), first)
    waited = schedule.add("waits", waits)
    schedule.add("after", lambda found: ran.append("after"), waited)
    failures = schedule.finish()
    assert [str(error) for error in failures] == ["first failed", "second failed"]
    assert ran == ["waits"]


def test_schedule_returns_an_error_of_another_kind():
    schedule = blocks.Schedule(1)
    schedule.add("broken", lambda: 1 / 0)
    failures = schedule.finish()
    assert len(failures) == 1 and isinstance(failures[0], ZeroDivisionError)


def failing_parts(monkeypatch, tuning_error, deck, deck_error):
    """The tuning and one cut deck fail, once both have started, and every other cut deck gives nothing."""
    both_running = threading.Barrier(2, timeout=30)

    def short_run(point, folder, name, changes, minutes=20):
        if name != deck:
            return {}
        both_running.wait()
        raise deck_error

    def tuning_part(point, folder):
        both_running.wait()
        raise tuning_error

    monkeypatch.setattr(blocks, "tuning_part", tuning_part)
    monkeypatch.setattr(blocks.parameters, "short_run", short_run)


def test_main_fails_with_every_parts_error(tmp_path, monkeypatch, capsys):
    failing_parts(monkeypatch, edges.MeasureError("only 2 rising edges after 2.0 ns, too few for a frequency"), "tdc.sp",
                  spice.SimError("tdc.sp: the measure tdc_step failed"))
    assert blocks.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.err.splitlines() == ["error: only 2 rising edges after 2.0 ns, too few for a frequency",
                                        "error: tdc.sp: the measure tdc_step failed"]
    assert "cpu_s" not in printed.out


def test_main_raises_an_error_of_another_kind_after_printing_the_others(tmp_path, monkeypatch, capsys):
    failing_parts(monkeypatch, KeyError("fmax"), "ladder.sp", spice.SimError("ladder.sp: ngspice exited with 1"))
    with pytest.raises(KeyError):
        blocks.main(["--corner", "tt", "--out", str(tmp_path)])
    assert capsys.readouterr().err.splitlines() == ["error: ladder.sp: ngspice exited with 1"]


def test_main_hands_each_part_its_inputs_and_reports_them(tmp_path, monkeypatch, capsys):
    tuned = {"fmax": 4.36e9, "curves": "curves", "points": "points"}
    exact, lag = {16: {"band": 0}}, {"tau": 5.6e-11}
    linear = {"loop_16": "loop at 16", "vreg_gain": 1.3e10, "mantissa": 5, "shift": 1, "loops": "loops", "rows": "rows",
              "tdc": {"tdc_step": 4e-12}}
    cases = blocks.parameters.LADDER_CASES
    written = {"values": "values", "file": tmp_path / "lovat.params",
               "released": {"opened_lsb": dict.fromkeys(cases, 0.01), "held_lsb": dict.fromkeys(cases, -0.02), "worst_lsb": 0.02}}
    seen = {}

    def stub(name, result):
        def part(*args):
            seen[name] = args
            return result
        monkeypatch.setattr(blocks, name, part)

    stub("tuning_part", tuned)
    stub("band_ends", ("every band", "made"))
    stub("reset_loops", "at reset")
    stub("exact_runs", (exact, lag))
    stub("divider_limit", "speed")
    stub("loop_model", linear)
    stub("parameter_values", written)
    stub("ripple_part", "rippled")
    stub("carry_part", "carried")
    stub("duty_part", "duty")
    stub("model_step", "stepped")
    stub("jitter_part", "jitter")
    stub("report", None)
    monkeypatch.setattr(blocks.parameters, "short_run", lambda point, folder, deck, changes, minutes=20: deck)
    assert blocks.main(["--corner", "ss", "--out", str(tmp_path)]) == 0
    assert seen["exact_runs"][2] is tuned and seen["divider_limit"][2] == tuned["fmax"]
    assert seen["loop_model"] == (tuned, exact, lag, "tdc.sp")
    assert seen["parameter_values"][2:] == (tuned, (exact, lag), linear, "ladder.sp", "ldo.sp", "speed", "div.sp")
    assert seen["ripple_part"][2:] == (exact, "loop at 16", 1.3e10) and seen["jitter_part"][2:] == ("loop at 16", exact[16])
    assert seen["carry_part"][2] is exact and seen["duty_part"][2] is exact
    assert seen["model_step"][1:] == (written["file"], lag["tau"])
    assert seen["band_ends"][1] == tmp_path / "tune" and seen["band_ends"][2:] == (tuned["curves"], tuned["points"])
    assert seen["reset_loops"] == ("every band", 4e-12, lag["tau"], reset_kp())
    point, folder, *given = seen["report"]
    assert given == [tuned, exact, lag, "values", written["file"], 5, 1, "loops", "rows", "rippled", "duty", "stepped", "jitter",
                     1.3e10, "carried", (reset_kp(), "at reset", "made")]
    printed = capsys.readouterr().out
    assert "bypass_release_lsb = 0.0200" in printed and "cpu_s = " in printed
