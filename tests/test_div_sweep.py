import pytest

from bench import div_sweep
from sim import spice


def line(ghz, n, counts, flag, rises=3):
    return f"trial {ghz} GHz N {n} rises {rises} counts {counts[0]} {counts[1]} 2 pass {flag}"


def log(*lines):
    return "\n".join(["Circuit: lovat divider speed bench", *lines, "lovat_run_complete"]) + "\n"


def test_ladder_steps_by_the_ratio_up_to_the_stop():
    assert div_sweep.ladder(4e9, 4.5e9, 5) == pytest.approx([4e9, 4.2e9, 4.41e9, 4.6305e9])
    assert div_sweep.ladder(4e9, 4.41e9, 5)[-1] == pytest.approx(4.41e9)


def test_ladder_refuses_a_falling_range_or_no_step():
    with pytest.raises(spice.SimError):
        div_sweep.ladder(5e9, 4e9, 2)
    with pytest.raises(spice.SimError):
        div_sweep.ladder(4e9, 5e9, 0)


@pytest.mark.parametrize("divisors", [(12, 16), (16,)])
def test_cut_applies_to_the_bench_deck_once(divisors):
    text = spice.edited((spice.ROOT / "tb" / "div_speed.sp").read_text(), div_sweep.sweep_cut(5e9, 1.04, 7, divisors))
    assert "let frequency = 5.000000000e+09" in text and "let frequency = frequency*1.040000000" in text
    assert "if rising >= 7" in text and "first_fail = frequency" not in text and "fmax_ghz" not in text
    assert ("let which = 1" in text) == (divisors == (16,))


def test_cut_refuses_a_divisor_the_bench_does_not_run():
    with pytest.raises(spice.SimError):
        div_sweep.sweep_cut(5e9, 1.04, 7, (13,))


def test_counts_are_judged_again_and_a_wrong_band_is_found():
    text = log(line(9.0, 12, (12, 12), 1), line(9.0, 16, (16.04, 16), 1),
               line(9.5, 12, (12, 12), 1), line(9.5, 16, (17, 17), 0),
               line(10.0, 12, (12, 12), 1), line(10.0, 16, (8, 8), 0),
               line(10.5, 12, (12, 12), 1), line(10.5, 16, (16, 16), 1))
    results = div_sweep.trials(text)
    assert [results[ghz][16]["right"] for ghz in (9.0, 9.5, 10.0, 10.5)] == [True, False, False, True]
    assert all(results[ghz][12]["right"] for ghz in results)
    assert div_sweep.bands(results, 16) == [(9.5, 10.0)] and div_sweep.bands(results, 12) == []
    figures = div_sweep.summary(results, [9e9, 9.5e9, 10e9, 10.5e9], 5)
    assert figures["failing_n16"] == 2 and figures["failing_n12"] == 0
    assert figures["lowest_failing_ghz_n16"] == 9.5 and figures["highest_right_below_ghz_n16"] == 9.0


@pytest.mark.parametrize("order", [(4.0, 6.0), (6.0, 4.0)])
def test_lowest_failing_frequency_in_either_order_of_the_log(order):
    text = log(*[line(ghz, 16, (15, 15), 0) for ghz in order], line(5.0, 16, (16, 16), 1))
    results = div_sweep.trials(text, (16,))
    figures = div_sweep.summary(results, [4e9, 5e9, 6e9], 2, (16,))
    assert figures["lowest_failing_ghz_n16"] == 4.0 and figures["highest_right_below_ghz_n16"] == 0.0
    assert div_sweep.bands(results, 16) == [(4.0, 4.0), (6.0, 6.0)]


def test_too_few_edges_is_wrong_whatever_the_stale_counts():
    results = div_sweep.trials(log(line(9.0, 16, (16, 16), 0, rises=2)), (16,))
    assert not results[9.0][16]["right"] and results[9.0][16]["counts"] == []


@pytest.mark.parametrize("text", [
    log(line(9.0, 12, (12, 12), 1), line(9.0, 16, (16, 16), 0)),
    log(line(9.0, 12, (12, 12), 1), line(9.0, 16, (17, 17), 1)),
    log("trial 9.0 GHz N 16 rises 3 counts 16 x 16 pass 1"),
    log(line(9.0, 16, (16, 16), 1), "trial 9.5 GHz N 16 rises 3 counts 16 16 pass 1"),
    log(line(9.0, 12, (12, 12), 1)),
    log(line(9.0, 13, (13, 13), 1)),
    log(line(9.0, 12, (12, 12), 1), line(9.0, 16, (16, 16), 1), line(9.0, 16, (16, 16), 1)),
])
def test_garbled_or_disagreeing_logs_fail(text):
    with pytest.raises(spice.SimError):
        div_sweep.trials(text)


def test_a_missing_or_extra_frequency_fails():
    results = div_sweep.trials(log(line(9.0, 16, (16, 16), 1)), (16,))
    with pytest.raises(spice.SimError):
        div_sweep.summary(results, [9e9, 9.5e9], 5, (16,))
    with pytest.raises(spice.SimError):
        div_sweep.summary({}, [9e9], 5, (16,))
