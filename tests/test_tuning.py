import contextvars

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


def test_a_tuning_run_reads_its_frequency_up_to_the_stop_given(monkeypatch):
    stops = []

    def run(point, folder, band, tap, word, tmax, stop=tuning.TUNE_STOP):
        stops.append(stop)
        return {"f": 1e9}

    monkeypatch.setattr(tuning, "_tune_run", run)
    point = spice.Corner("ss", "ss", 0.7, -40, 1.0, 1.0)
    tuning.tune_point(point, "unused", 3, 0, 64, guess=1.2e9)
    tuning.tune_point(point, "unused", 3, 0, 64, guess=1.2e9, stop=12e-9)
    assert stops == [tuning.TUNE_STOP, 12e-9]


def test_a_run_with_too_few_steps_a_cycle_is_run_again(monkeypatch):
    steps = []

    def run(point, folder, band, tap, word, tmax, stop=tuning.TUNE_STOP):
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


# A ring of four bands, about 1% a tap and 0.025% a fine LSB, slower for a higher band or fine word
BASES = (2.4e9, 2.0e9, 1.7e9, 1.4e9)


def ring(band, tap, word, tap_curve=lambda tap: 1.01 ** tap, fine_curve=lambda word: 1 - 0.00025 * (word - 64)):
    return BASES[band] * tap_curve(tap) * fine_curve(word)


def source(function, calls=None):
    def measure(points):
        if calls is not None:
            calls.append(list(points))
        return [function(*one) for one in points]
    return measure


def best_word(function, band, tap, target):
    return min(range(128), key=lambda word: abs(function(band, tap, word) - target))


def test_search_finds_the_codes_of_a_known_ring():
    # band 1 at tap 64 gives 3.78 GHz, so the band SAR stops at 0; 2.4 GHz x 1.01^51 = 3.987 GHz and tap 52 is farther
    # off; 3.987 GHz x (1 + 0.00025 x 13) = 3.9996 GHz at word 51
    calls = []
    found = tuning.search(source(ring, calls), source(ring, calls), 4.0e9)
    assert (found["band"], found["tap"], found["word"]) == (0, 51, 51)
    assert found["gain"] == pytest.approx(-0.00025 * 2.4e9 * 1.01 ** 51, rel=1e-6)
    assert found["f"] == pytest.approx(ring(0, 51, 51))
    measured = [one for batch in calls for one in batch]
    assert len(measured) == len(set(measured)) == found["runs"]
    assert max(len(batch) for batch in calls) == 2


def test_search_at_the_other_end_of_the_range():
    found = tuning.search(source(ring), source(ring), 3.0e9)
    assert ring(found["band"], found["tap"], 64) == pytest.approx(3.0e9, rel=0.006)
    assert found["word"] == best_word(ring, found["band"], found["tap"], 3.0e9)
    assert tuning.INNER_WINDOW[0] <= found["word"] <= tuning.INNER_WINDOW[1]


def test_search_follows_a_tap_curve_that_bends():
    # flat at first and steep above tap 90, where a three-point fit of taps 0, 64 and 127 lands several taps off
    bent = lambda tap: 1.0 + 0.004 * tap + (0.0012 * (tap - 90) ** 2 if tap > 90 else 0.0)
    function = lambda band, tap, word: ring(band, tap, word, tap_curve=bent)
    target = 2.4e9 * bent(100)
    found = tuning.search(source(function), source(function), target)
    assert (found["band"], found["tap"]) == (0, 100)
    assert found["word"] == best_word(function, 0, 100, target) == 64
    interpolated = np.interp(target, [2.4e9 * bent(t) for t in (0, 64, 127)], [0, 64, 127])
    assert abs(interpolated - 100) > 3


def test_search_takes_the_local_fine_gain_and_the_best_word():
    # a fine bank whose binary half is 10% weak, so the gain over the whole range differs from the one near the word
    fine_curve = lambda word: 1 - 0.00025 * (16 * (word // 16) + 0.9 * (word % 16) - 64)
    function = lambda band, tap, word: ring(band, tap, word, fine_curve=fine_curve)
    target = 4.0e9
    found = tuning.search(source(function), source(function), target)
    assert found["word"] == best_word(function, found["band"], found["tap"], target)
    assert abs(function(found["band"], found["tap"], found["word"]) - target) < 0.6 * abs(found["gain"])


def test_search_moves_the_tap_when_the_fine_deck_runs_slower():
    # the fine runs come out 1% slower (about 40 LSB), so the word lands below the window at tap 51: the tap steps up
    slow = lambda band, tap, word: ring(band, tap, word) * 0.99
    found = tuning.search(source(ring), source(slow), 4.0e9)
    assert found["tap"] == 52 and found["word"] == best_word(slow, 0, 52, 4.0e9)
    assert tuning.INNER_WINDOW[0] <= found["word"] <= tuning.INNER_WINDOW[1]


def test_search_fails_for_a_target_out_of_reach():
    with pytest.raises(spice.SimError, match="out of reach"):
        tuning.search(source(ring), source(ring), ring(0, 127, 0) * 1.01)
    with pytest.raises(spice.SimError, match="out of reach"):
        tuning.search(source(ring), source(ring), ring(3, 0, 127) * 0.99)


def test_search_fails_when_the_fine_word_raises_the_frequency():
    upside_down = lambda band, tap, word: ring(band, tap, 128 - word)
    with pytest.raises(spice.SimError, match="raises the frequency"):
        tuning.search(source(upside_down), source(upside_down), 4.0e9)


def test_search_refuses_a_garbled_frequency():
    broken = lambda band, tap, word: float("nan") if tap == 51 else ring(band, tap, word)
    with pytest.raises(edges.MeasureError):
        tuning.search(source(broken), source(broken), 4.0e9)


def test_guess_bounds_a_point_from_its_band():
    records = [{"band": 0, "tap": 40, "f": 3.0e9}, {"band": 1, "tap": 60, "f": 3.5e9}]
    assert tuning.guess(records, 0, 50) == pytest.approx(3.0e9 * 1.015 ** 10 * 1.05)
    assert tuning.guess(records, 0, 30) == pytest.approx(3.0e9 * 1.05)
    assert tuning.guess(records, 2, 50) is None
    assert tuning.guess(records, 0, 50) > 3.0e9 * 1.01 ** 10


def test_loaded_ladder_line_selects_one_tap():
    line = tuning.loaded_ladder_line(70)
    instance = line[line.index("xladder"):]
    nodes = " ".join(part.removeprefix("+ ") for part in instance.splitlines()).split()
    assert nodes[-5:] == ["bypass", "vref", "vdd_analog", "vss", "lovat_ladder"]
    assert nodes[1:129] == [f"sel{k}" for k in range(128)]
    assert line.count(tuning.SELECT_DRIVER) == 128 and f"xdrv_sel70 vss vdd sel_on_src sel70 {tuning.SELECT_DRIVER}" in line
    assert "xdrv_sel69 vss vdd vss sel69" in line
    assert tuning.loaded_ladder_line(3, "BUFx2_ASAP7_75t_L").count("BUFx2_ASAP7_75t_L") == 128
    with pytest.raises(spice.SimError):
        tuning.loaded_ladder_line(128)


def test_search_runs_the_fine_deck_only_at_the_word():
    # the fine deck runs about 3 LSB fast: the coarse runs find the gain, and the fine runs correct the word
    fast = lambda band, tap, word: ring(band, tap, word) * 1.0008
    coarse_calls, fine_calls = [], []
    found = tuning.search(source(ring, coarse_calls), source(fast, fine_calls), 4.0e9)
    assert found["word"] == best_word(fast, 0, 51, 4.0e9) == 54
    assert found["f"] == pytest.approx(fast(0, 51, 54))
    assert all(len(batch) == 1 for batch in fine_calls) and 2 <= len(fine_calls) <= 3


def _late_runs(monkeypatch, gain, early_at, hold_step):
    """A stand-in preset deck: the early reading is on target at word early_at, and the hold switch moves the ring by
    hold_step LSBs."""
    made = []

    def late_run(point, folder, band, tap, word, ndiv, **variant):
        made.append(word)
        early = 4.0e9 + gain * (word - early_at)
        return {"f": early + gain * hold_step, "f_early": early, "vreg": 0.45, "power": 1e-3, "times": None, "clock": None}

    monkeypatch.setattr(tuning, "preset_run", late_run)
    return made


def test_settled_word_moves_by_the_late_reading(monkeypatch, tmp_path):
    # at 57 the early reading is one LSB slow and the late one 1.6 with the hold switch's step, so 55
    gain = -1.4e6
    made = _late_runs(monkeypatch, gain, early_at=56, hold_step=0.6)
    checked = []
    found = {"band": 0, "tap": 46, "word": 57, "gain": gain, "f": 4.0e9, "runs": 13}
    settled, late = tuning.settled_word(spice.corner("tt"), tmp_path, found, 16, 4.0e9, [], lambda *code: checked.append(code))
    assert made == [57] and not checked
    assert settled["word"] == 55 and settled["late_word"] == 57 and settled["checked_word"] is None and settled["runs"] == 14
    assert settled["f"] == pytest.approx(late["f"] - 2 * gain)


def test_settled_word_checks_a_far_word_on_the_preset_deck(monkeypatch, tmp_path):
    # eight LSBs fast at the searched word 70: the early reading points to 78, whose own run reads 0.3 LSB slow, and
    # the hold switch's 0.4 LSB from the late run takes the word one lower
    gain = -1.34e6
    made = _late_runs(monkeypatch, gain, early_at=78, hold_step=0.4)
    checked = []

    def loaded(band, tap, word):
        checked.append((band, tap, word))
        return 4.0e9 + gain * 0.3

    found = {"band": 0, "tap": 109, "word": 70, "gain": gain, "f": 4.0e9, "runs": 15}
    settled, _ = tuning.settled_word(spice.corner("ss"), tmp_path, found, 16, 4.0e9, [], loaded)
    assert made == [70] and checked == [(0, 109, 78)]
    assert settled["checked_word"] == 78 and settled["word"] == 77 and settled["runs"] == 17
    assert settled["f"] == pytest.approx(4.0e9 + gain * 0.7 - gain)


def _string(bottom=400.0, step=2.0, top=146.0, skip=None):
    chain = ["vss"] + [f"t{k}" for k in range(128)] + ["vdd"]
    values = [bottom] + [step] * 127 + [top]
    return "".join(f"R{k} {a} {b} {{{v}*rfac}}\n" for k, (a, b, v) in enumerate(zip(chain, chain[1:], values)) if k != skip)


def test_ladder_fractions_follow_the_string():
    # 400 ohm below tap 0, 2 ohm a step and 146 ohm above tap 127: 800 ohm in all
    fractions = tuning.ladder_fractions(_string() + "Rfilter common vref {33meg*rfac}\n")
    assert fractions[0] == pytest.approx(0.5) and fractions[127] == pytest.approx(654 / 800)
    assert fractions[64] == pytest.approx(528 / 800)
    assert len(tuning.ladder_fractions()) == 128
    with pytest.raises(spice.SimError):
        tuning.ladder_fractions(_string(skip=40))


DCO = """.subckt lovat_dco vreg en band0 band1 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_b0 fine_b1 fine_b2 fine_b3
Rfine_t0 fine_t0 gate_t0 {3k*rfac}
Rfine_b1 gate_b1 fine_b1 {24k*rfac}
Rother ring1 ring2 {1k*rfac}
.ends lovat_dco
"""


def test_start_levels_set_vref_and_the_fed_fine_gates():
    point = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0)
    lines = tuning.start_levels(point, 70, 0x12, DCO).splitlines()
    assert lines[0] == f".ic v(vref)={0.7 * tuning.ladder_fractions()[70]:.6g}"
    assert ".ic v(xdco.gate_t0)=0.7" in lines and ".ic v(xdco.gate_b1)=0.7" in lines and len(lines) == 3
    assert ".ic v(xdco.gate_t0)=0" in tuning.start_levels(point, 70, 0x02, DCO).splitlines()
    with pytest.raises(spice.SimError):
        tuning.start_levels(point, 70, 0x12, DCO.replace("lovat_dco", "other"))


def test_frequency_keeps_to_its_window():
    # 3 GHz until 4 ns, then 4 GHz: each part of the record gives its own frequency
    times = np.arange(0.0, 8e-9, 1e-12)
    phase = np.where(times < 4e-9, times * 3.0e9, 12.0 + (times - 4e-9) * 4.0e9)
    volts = np.where(phase % 1 < 0.5, 0.7, 0.0)
    assert tuning.frequency(times, volts, 0.7, 0.5e-9, 3.9e-9) == pytest.approx(3.0e9, rel=1e-3)
    assert tuning.frequency(times, volts, 0.7, 4.1e-9) == pytest.approx(4.0e9, rel=1e-3)
    with pytest.raises(edges.MeasureError):
        tuning.frequency(times, volts, 0.7, 3.0e-9, 3.5e-9)


def test_parallel_jobs_keep_the_callers_ledger():
    ledger = spice.Ledger()

    def charged():
        spice.LEDGER.set(ledger)
        return tuning.parallel([lambda seconds=seconds: spice.charge(seconds) or spice.LEDGER.get() for seconds in (1.5, 0.25, 2.0)])

    seen = contextvars.copy_context().run(charged)
    assert all(one is ledger for one in seen)
    assert (ledger.runs, ledger.seconds) == (3, 3.75) and spice.LEDGER.get() is None
