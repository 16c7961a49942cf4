import numpy as np
import pytest

from bench import loop
from model.loop import proportional_gain, reset_kp
from sim import edges, spice, tuning
from tests.test_edges import square

PERIOD = 4e-9


def test_frequency_of_a_known_clock():
    times = np.arange(0, 6e-9, 1e-12)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 4.0e9 * times)
    assert tuning.frequency(times, clock, 0.7, 2e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert tuning.frequency(times, clock, 0.7, 2e-9) != pytest.approx(2.0e9, rel=0.1)
    with pytest.raises(edges.MeasureError):
        tuning.frequency(times, clock, 0.7, 5.5e-9)


def test_fine_lines_split_the_word():
    upper, lower = tuning.fine_lines(0x35, 0.7)
    assert upper == [0.7, 0.7, 0.7, 0, 0, 0, 0] and lower == [0.7, 0, 0.7, 0]
    with pytest.raises(spice.SimError):
        tuning.fine_lines(128, 0.7)


def test_proportional_gain_picks_the_nearest_setting():
    # 1.05 MHz per LSB at 4 GHz moves a 16-cycle period by 1.05 ps; a 5 ps TDC step and a loop gain of 0.11 want 0.52
    mantissa, shift, wanted = proportional_gain(5e-12, -1.05e6, 4e9)
    assert wanted == pytest.approx(0.5238, rel=1e-3)
    assert mantissa * 2 ** shift / 16 == pytest.approx(0.5)
    assert proportional_gain(10e-12, -1.05e6, 4e9)[2] == pytest.approx(2 * wanted)


def test_reset_kp_reads_the_loop_register(tmp_path):
    source = tmp_path / "regs.sv"
    source.write_text("  localparam logic [31:0] LOOP_RESET     = 32'h4040_3536;\n")
    assert reset_kp(source) == (6, 3)
    source.write_text("  localparam logic [31:0] LOOP_RESET = 32'h4040_3516;\n")
    assert reset_kp(source) == (6, 1)
    for text in ("", "localparam logic [31:0] LOOP_RESET = 32'h4040_3510;", "localparam logic [31:0] LOOP_RESET = 32'hzz;",
                 "localparam logic [31:0] LOOP_RESET = 32'h4040_3523;\nlocalparam logic [31:0] LOOP_RESET = 32'h4040_3523;"):
        source.write_text(text)
        with pytest.raises(spice.SimError):
            reset_kp(source)
    with pytest.raises(spice.SimError):
        reset_kp(tmp_path / "missing.sv")
    mantissa, shift = reset_kp()
    assert 1 <= mantissa <= 7 and 0 <= shift <= 7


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


def test_fine_words_read_the_lines():
    vdd = 0.7
    # three thermometer lines and binary 0101 make 0x35; all seven and 1111 make 127
    lines = [[vdd, vdd], [vdd, vdd], [vdd, vdd], [0, vdd], [0, vdd], [0, vdd], [0, vdd], [vdd, vdd], [0, vdd], [vdd, vdd], [0, vdd]]
    assert list(loop.fine_words([0.0, 1.0], lines, vdd)) == [0x35, 127]
    with pytest.raises(edges.MeasureError):
        loop.fine_words([0.0, 1.0], lines[:10], vdd)


def _transistor_record(errors, counts, corrections, start_word=64, n=16):
    """A synthetic transistor run: reference edges every period, divided edges at the given errors, a fast clock that
    fits counts[k] edges in period k, and a fine word that takes start_word + corrections[k] two periods after edge k."""
    first = 2e-9
    ref = first + np.arange(len(errors)) * PERIOD
    div = ref + np.asarray(errors)
    fast = [div[0] - PERIOD / n + 30e-12]
    for k in range(len(div) - 1):
        fast += list(np.linspace(div[k], div[k + 1], counts[k] + 1)[:-1] + 30e-12)
    fast += list(div[-1] + np.arange(1, 3) * PERIOD / n)
    stop = ref[-1] + 3 * PERIOD
    t_ref, v_ref = square(ref, stop)
    t_div, v_div = square(div, stop)
    t_fast = t_ref
    v_fast = np.zeros_like(t_fast)
    for edge in fast:
        v_fast += 0.7 * ((t_fast >= edge) & (t_fast < edge + PERIOD / (2 * n)))
    word_times = np.arange(0, stop, PERIOD / 8)
    words = np.full(len(word_times), start_word)
    for k, correction in enumerate(corrections):
        words[word_times >= ref[k] + loop.LATENCY * PERIOD + 0.1e-9] = start_word + correction
    return t_ref, v_ref, v_div, v_fast, word_times, words, ref[0]


def test_transistor_figures_known_record():
    errors = [16e-12, 14e-12, 12e-12, 10e-12, 8e-12, 6e-12]
    record = _transistor_record(errors, [16] * 5, [-3, -3, -2, -2, -1, -1])
    found = loop.transistor_figures(*record[:6], 0.7, record[6], 5, 7e-12)
    assert found["count_errors"] == 0 and list(found["counts"]) == [16] * 5
    assert found["errors"] * 1e12 == pytest.approx([16, 14, 12, 10, 8, 6], abs=0.01)
    assert found["sign_errors"] == 0 and found["judged"] == 5


def test_transistor_figures_catch_a_dropped_pulse_and_a_wrong_sign():
    errors = [16e-12, 14e-12, 12e-12, 10e-12, 8e-12, 6e-12]
    record = _transistor_record(errors, [16, 15, 16, 16, 16], [-3, +3, -2, -2, -1, -1])
    found = loop.transistor_figures(*record[:6], 0.7, record[6], 5, 7e-12)
    assert found["count_errors"] == 1 and list(found["counts"]) == [16, 15, 16, 16, 16]
    assert found["sign_errors"] == 1


def test_transistor_figures_refuse_a_short_run():
    errors = [16e-12, 14e-12, 12e-12]
    record = _transistor_record(errors, [16] * 2, [-3, -3, -2])
    with pytest.raises(edges.MeasureError):
        loop.transistor_figures(*record[:6], 0.7, record[6], 5, 7e-12)


def test_run_cost_reads_rusage_and_fails_without_it():
    log = "Transient timepoints = 20000\nTotal analysis time (seconds) = 125.5\n"
    cost = loop.run_cost(log, 10e-9)
    assert cost["cpu_s"] == pytest.approx(125.5) and cost["points_per_ns"] == pytest.approx(2000)
    assert cost["cpu_s_per_ns"] == pytest.approx(12.55)
    with pytest.raises(spice.SimError):
        loop.run_cost("Total analysis time (seconds) = 1.0\n", 10e-9)


def test_divider_phase_puts_the_first_rise_where_asked():
    # d_osc rises at 180 degrees: a rise 1.06 ns after the start, at 250 MHz, starts it 95.4 degrees short of that
    assert loop.divider_phase(1.06e-9) == pytest.approx(84.6)
    assert loop.divider_phase(0.0) == pytest.approx(180.0)
    assert loop.divider_phase(3e-9) == pytest.approx(270.0)


def test_reset_outputs_of_the_lock_codes():
    found = loop.reset_outputs({"band": 2, "tap": 65, "word": 0x35})
    assert found["sel"] == 1 << 65 and found["band"] == 2 and found["s"] == 4
    assert found["fine_t"] == 0b0000111 and found["fine_b"] == 0b0101
    assert found["ldo_en"] == 1 and found["bypass"] == 1 and found["restart"] == 0


def test_transistor_figures_skip_a_stray_edge_before_the_first_judged_edge():
    errors = [16e-12, 14e-12, 12e-12, 10e-12, 8e-12, 6e-12]
    t_ref, v_ref, v_div, v_fast, word_times, words, first = _transistor_record(errors, [16] * 5, [-3, -3, -2, -2, -1, -1])
    v_div = v_div + 0.7 * ((t_ref > 0.3e-9) & (t_ref < 0.35e-9))
    found = loop.transistor_figures(t_ref, v_ref, v_div, v_fast, word_times, words, 0.7, first, 5, 7e-12)
    assert found["count_errors"] == 0 and found["errors"][0] * 1e12 == pytest.approx(16, abs=0.01)


def test_hold_error_takes_the_largest_of_either_sign():
    assert loop.hold_error([12.9e-12, 9.3e-12, -32.6e-12]) == pytest.approx(32.6e-12)
    assert loop.hold_error([-32.6e-12, 9.3e-12, 12.9e-12]) == pytest.approx(32.6e-12)
    assert loop.hold_error([16e-12, -3e-12]) == pytest.approx(16e-12)
    assert loop.hold_error([-3e-12, 16e-12]) == pytest.approx(16e-12)
    for garbled in ([], [1e-12, float("nan")], [[1e-12, 2e-12]]):
        with pytest.raises(edges.MeasureError):
            loop.hold_error(garbled)


def _control_deck(folder, point, restart_at=None, landing=None):
    """tb/loop_transistor.sp's control section around sources: a divided clock every 4 ns from 4.7 ns, a ring at 16
    times its rate, a reference behind a 10 ps RC, and a restart line that rises at restart_at, after which the
    divided clock runs from landing on."""
    deck = (spice.ROOT / "tb" / "loop_transistor.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    saved = deck[deck.index("\n.save") + 1:deck.index("\n.tran")]
    loop._params(folder, loop.transistor_params(3))
    (folder / "loop_control.spice").write_text(loop.control_lines(point, loop.START_ERROR, 3))
    late = landing if landing is not None else 1.0
    switch = restart_at + 0.2e-9 if restart_at is not None else 1.0
    lines = ["loop control", ".include loop.params", f".param vdd={point.vdd}",
             "vref_src ref_src 0 pulse(0 {vdd} {p_ref_first} 20p 20p {0.5/p_fref-20p} {1/p_fref})",
             "rref ref_src ref 1k", "cref ref 0 14.4f",
             "vrst rst_src 0 pulse(0 {vdd} {p_tstop} 20p 20p {p_tstop} {2*p_tstop})", "rrst rst_src 0 1k",
             "vearly early 0 pulse(0 {vdd} 4.7n 20p 20p 1.98n 4n)",
             f"vlate late 0 pulse(0 {{vdd}} {late} 20p 20p 1.98n 4n)",
             f"bdiv div_clk 0 v={{time < {switch} ? v(early) : v(late)}}",
             "vring clk_dco 0 pulse(0 {vdd} 1n 10p 10p 115p 250p)",
             f"vrestart restart 0 pwl(0 0 {restart_at or 1.0} 0 {(restart_at or 1.0) + 20e-12} {{vdd}})",
             "vanalog vdd_analog 0 {vdd}", "ranalog vdd_analog 0 100"]
    lines += [f"r{node} {node} 0 1k" for node in ["vreg", "vref", "bypass"] + [f"fine_t{k}" for k in range(7)] + [f"fine_b{k}" for k in range(4)]]
    lines += [saved, ".tran {p_tstep} {p_tstop} 0 {p_tstep} uic", control, ".end"]
    (folder / "control.sp").write_text("\n".join(lines) + "\n")
    found = spice.values(spice.run(folder / "control.sp", folder, minutes=2))
    times, (ref, div, _) = edges.read_table(folder / "edges.txt", 3)
    return found, edges.crossings(times, ref, point.vdd / 2), edges.crossings(times, div, point.vdd / 2)


def test_transistor_control_places_the_first_judged_edge(tmp_path):
    # the first divided edge after the 6.6 ns margin is at 8.71 ns, so the judged edge comes 16 ps before it
    point = spice.corner("tt")
    found, ref, div = _control_deck(spice.prepare(tmp_path, point), point)
    assert found["lovat_restarted"] == 0
    assert found["lovat_judged"] == pytest.approx(8.71e-9 - 16e-12, abs=0.5e-12)
    assert found["lovat_period"] == pytest.approx(4e-9, rel=1e-4)
    judged = ref[ref >= found["lovat_judged"] - 1e-12]
    assert len(judged) == 4 and judged[0] == pytest.approx(found["lovat_judged"], abs=0.5e-12)
    assert np.allclose(div[np.searchsorted(div, judged)] - judged, 16e-12, atol=0.5e-12)
    assert found["lovat_finish"] == pytest.approx(found["lovat_judged"] + 3 * PERIOD + loop.TAIL, abs=1e-12)


def test_transistor_control_follows_a_divider_restart(tmp_path):
    # a restart launched by the reference edge at 16.69 ns lands the divided clock 120 ps before the next one (its
    # source starts 10 ps before its mid-rail crossing); the judged edges start restart_cycles - 1 periods after the
    # launch, at the sample that the PI acts on first, 16 ps ahead of the restarted clock, and the reference runs on
    # with no missing edge
    point = spice.corner("tt")
    launch = 8.71e-9 - 16e-12 + 2 * PERIOD
    landing = launch + PERIOD - 120e-12
    found, ref, div = _control_deck(spice.prepare(tmp_path, point), point, restart_at=launch + 0.1e-9, landing=landing - 10e-12)
    assert found["lovat_restarted"] == 1
    expected = landing + (loop.restart_cycles() - 2) * PERIOD - 16e-12
    assert found["lovat_judged"] == pytest.approx(expected, abs=1e-12)
    judged = ref[ref >= found["lovat_judged"] - 1e-12]
    assert len(judged) == 4 and np.allclose(div[np.searchsorted(div, judged)] - judged, 16e-12, atol=1e-12)
    running = ref[ref >= launch - 1e-12]
    assert running[0] == pytest.approx(launch, abs=1e-12)
    assert np.all(np.abs(np.diff(running) - PERIOD) < 0.3e-9)


def test_restart_cycles_read_the_sequencer():
    assert loop.restart_cycles("parameter int RESTART_CYCLES = 2,\n  parameter int CLOSE_DELAY    = 3,") == 5
    assert loop.restart_cycles() >= 2
    with pytest.raises(spice.SimError):
        loop.restart_cycles("parameter int RESTART_CYCLES = 2,")
