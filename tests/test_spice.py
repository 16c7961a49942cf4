import pytest

from sim import spice

GOOD = "tfirst              =   3.08114e-09\nvreg_avg            =  5.128e-01 from= 3e-09 to= 6e-09\nlovat_run_complete\n"


def test_values_read_measures_with_their_windows():
    assert spice.values(GOOD) == {"tfirst": pytest.approx(3.08114e-09), "vreg_avg": pytest.approx(0.5128)}


def test_check_passes_a_clean_log():
    spice.check(GOOD, "deck")


@pytest.mark.parametrize("line", ["Error: measure  tlast  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Error: The operating point could not be simulated successfully."])
def test_check_fails_on_ngspice_errors(line):
    with pytest.raises(spice.SimError):
        spice.check(GOOD + line + "\n", "deck")


def test_check_fails_on_a_failed_measure_and_on_a_cut_run():
    with pytest.raises(spice.SimError):
        spice.check(" meas tran tlast when v(clk)=0.35 rise=9 failed!\n" + GOOD, "deck")
    with pytest.raises(spice.SimError):
        spice.check(GOOD.replace("lovat_run_complete", ""), "deck")
    with pytest.raises(spice.SimError):
        spice.check("", "deck")


def test_corners_come_from_the_locked_limits():
    table = spice.corners()
    assert set(table) == {"tt", "ss", "ff"}
    assert table["ss"].vdd == pytest.approx(0.665) and table["ss"].temp == 125 and table["ss"].rfac == pytest.approx(1.2)
    with pytest.raises(spice.SimError):
        spice.corner("nokit")


def test_edited_replaces_and_cuts_once():
    deck = "a\nforeach tap 0 64 127\nb\n* long part\nc\necho lovat_run_complete\n"
    text = spice.edited(deck, [("foreach tap 0 64 127", "foreach tap 64"), (("* long part", "echo lovat_run_complete"), "")])
    assert text == "a\nforeach tap 64\nb\necho lovat_run_complete\n"


@pytest.mark.parametrize("change", [("missing line", "x"), ("a\n", "x"), (("* nowhere", "echo"), ""), (("b", "* gone"), "")])
def test_edited_fails_on_a_missing_or_repeated_piece(change):
    with pytest.raises(spice.SimError):
        spice.edited("a\na\nb\nend\n", [change])
