import pytest

from bench import blocks, gain_step
from sim import spice


def curve(band, low, middle, high):
    return [{"band": band, "tap": tap, "f": f} for tap, f in zip((0, 64, 127), (low, middle, high))]


def ends(band, tap, fast, slow):
    return {"band": band, "tap": tap, "fast": fast, "slow": slow}


CURVES = {0: curve(0, 3.6e9, 6.6e9, 10.4e9), 1: curve(1, 2.8e9, 4.6e9, 7.4e9), 2: curve(2, 2.4e9, 3.9e9, 6.0e9),
          3: curve(3, 1.9e9, 3.1e9, 4.9e9)}


def test_lag_codes_take_the_searchs_band_and_the_word_for_the_target():
    # the band SAR keeps band 1 (4.6 GHz at tap 64) and refuses band 2 (3.9 GHz)
    gains = {0: ends(0, 9, 4.1e9, 3.9e9), 1: ends(1, 43, 4.05e9, 3.95e9), 2: ends(2, 67, 4.02e9, 3.9e9)}
    codes, searched = gain_step.lag_codes(CURVES, gains)
    assert codes == {"band": 1, "tap": 43, "word": 64} and searched


def test_lag_codes_fall_back_to_the_band_nearest_mid_range():
    curves = CURVES | {1: curve(1, 4.2e9, 4.6e9, 7.4e9)}
    gains = {0: ends(0, 9, 4.1e9, 3.9e9), 2: ends(2, 67, 4.02e9, 3.9e9)}
    codes, searched = gain_step.lag_codes(curves, gains)
    assert codes == {"band": 2, "tap": 67, "word": 21} and not searched


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_per_lsb_range_in_either_order(order):
    values = {0: 0.41, 2: 0.35}
    rows = {band: {"per_lsb": values[band]} for band in order}
    assert gain_step.per_lsb_range(rows) == (0.35, 0.41)


def test_per_lsb_range_of_no_band_fails():
    with pytest.raises(spice.SimError):
        gain_step.per_lsb_range({})


def test_main_says_when_no_band_reaches_and_fails(monkeypatch, tmp_path, capsys):
    curves = {band: curve(band, 1.0e9, 2.0e9, 3.0e9 - band * 1e8) for band in range(4)}
    found = {"curves": curves, "fastest": curves[0][-1], "made": [], "rows": None}
    monkeypatch.setattr(gain_step, "measure", lambda point, folder: found)
    assert gain_step.main(["--corner", "ss", "--temp", "-40", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "no band reaches 4.0 GHz at fine word 64: the fastest run, band 0 at tap 127, gave 3.0000 GHz" in printed
    assert "fmax_ghz = 3.0000" in printed and "cpu_s = " in printed and "per_lsb_min" not in printed
    assert (tmp_path / "gain_step.json").exists()


def test_main_refuses_a_corner_and_a_crossing_together(capsys):
    assert gain_step.main(["--corner", "ss", "--crossing", "slow-cold"]) == 1
    assert capsys.readouterr().err.startswith("error: give a corner or a crossing")


def test_report_gives_a_line_a_band_and_the_per_lsb_range(capsys):
    bands = {0: {"band": 0, "tap": 9, "gain": -1.6e6, "f": 4.0e9}, 2: {"band": 2, "tap": 67, "gain": -0.8e6, "f": 4.0e9}}
    rows = blocks.reset_loops(bands, 4e-12, 0.5e-9, (3, 2))
    lag = {"tau": 0.5e-9, "steps": [{"words": (64, 0)}, {"words": (0, 64)}]}
    found = {"curves": CURVES, "fastest": CURVES[0][-1], "made": [{}] * 3, "rows": rows, "codes": {"band": 2, "tap": 67, "word": 64},
             "searched": True, "tdc": {"tdc_step": 4e-12}, "lag": lag, "kp": (3, 2)}
    gain_step.report(spice.corner("ff"), found)
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == ["per_lsb_min = 0.2000", "per_lsb_max = 0.4000"]
    band_lines = [line for line in printed if line.startswith("  band")]
    assert len(band_lines) == 2
    assert band_lines[0].startswith("  band 0, tap 9: fine gain 0.0400% of 4.0000 GHz, per_lsb 0.4000, loop gain 0.3000 at norm 64; "
                                    "the gain step reads norm 22 (margin 0.917, norm 24 set after a failed step)")
    assert "norm 46 (margin 1.917, norm 46 set)" in band_lines[1]
