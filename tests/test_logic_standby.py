import pytest

from model import logic_bench, run


# the benches' own build, made once for the sources as they stand
@pytest.fixture(scope="module")
def binary():
    return run.shared_build()[0]


@pytest.fixture(scope="module")
def case():
    found = [one for one in logic_bench.cases() if one.name == "standby_temperature_step"]
    assert len(found) == 1
    return found[0]


def standby_run(binary, case, folder, **changes):
    options = dict(logic_bench.REGISTERS, **case.options, stop_us=400, limit_us=300)
    options.update(changes)
    return run.simulate(binary, logic_bench.files_for(case, folder), case.case, folder, options, allow_assertions=True)


def test_slips_in_standby_follow_the_frequency_error(binary, case, tmp_path):
    short = standby_run(binary, case, tmp_path / "short", standby_us=10)
    long = standby_run(binary, case, tmp_path / "long", standby_us=30)
    # The regulator follows the temperature step slowly, so the error moves from -0.285% to -0.299%. 20 us more of
    # an open loop slips 5,000 reference periods times the mean error.
    assert short["standby_step_pct"] == pytest.approx(long["standby_step_pct"], abs=0.03)
    error = abs(short["standby_step_pct"] + long["standby_step_pct"]) / 2 / 100
    wanted = 20e-6 * logic_bench.ROUND["f_ref"] * error
    assert long["slips_in_standby"] - short["slips_in_standby"] == pytest.approx(wanted, abs=1.5)
    assert long["slips_after_relock"] == 0


def test_relock_grows_by_one_fd_window(binary, case, tmp_path):
    window = 2 ** logic_bench.REGISTERS["fd_log2m"] / logic_bench.ROUND["f_ref"] * 1e6
    normal = standby_run(binary, case, tmp_path / "normal")
    longer = standby_run(binary, case, tmp_path / "longer", fd_log2m=logic_bench.REGISTERS["fd_log2m"] + 1)
    assert window < normal["relock_us"] < window + 0.4
    assert longer["relock_us"] - normal["relock_us"] == pytest.approx(window, abs=0.05)
    assert logic_bench.judge(case, normal) == []


def test_a_wake_up_that_never_relocks_is_a_miss(binary, case, tmp_path):
    figures = standby_run(binary, case, tmp_path, relock_limit_us=0.5)
    assert figures["relocked"] == 0
    misses = logic_bench.judge(case, figures)
    assert "relocked = 0, wanted 1" in misses
    assert "relock_us not reported" in misses


def test_a_wake_up_through_the_search_is_a_miss(case):
    figures = {name: 0.0 for name, _ in case.checks}
    figures.update(standby_entered=1, codes_kept_at_entry=1, status_standby=1, status_codes_held=1,
                   ldo_on_in_standby=1, relocked=1, relock_us=1.3, wake_restarts=1, ratios_kept=1, norm_kept=1,
                   dco_mhz=4000.0, error_ps=2.0, assertions=0.0)
    assert logic_bench.judge(case, figures) == []
    assert logic_bench.judge(case, dict(figures, wake_full_searches=1)) == ["wake_full_searches = 1, wanted 0"]
    assert logic_bench.judge(case, dict(figures, codes_kept_at_entry=0)) == ["codes_kept_at_entry = 0, wanted 1"]
