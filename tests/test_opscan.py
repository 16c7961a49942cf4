import pytest

from bench import opscan
from sim import spice

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
opscan_op 1 op line 12
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
opscan_op 2 tran line 20
Warning: source stepping failed
Note: Transient op started
Note: Ramptime enabled
Note: Transient op finished successfully
opscan_op b0_t64_w64
opscan_op b1_t64_w64
Note: Transient op started
Error: Transient op failed, timestep too small
opscan_op b2_t64_w64
"""


def test_each_marker_takes_the_notes_before_it():
    assert opscan.read(LOG) == [("1 op line 12", "gmin"), ("2 tran line 20", "source"), ("b0_t64_w64", "transient"),
                                ("b1_t64_w64", "direct"), ("b2_t64_w64", "failed")]
    assert opscan.read("") == []


def test_every_analysis_becomes_an_op_with_a_marker():
    deck = "* deck\nr1 a 0 1k\n.tran 1p 1n\n.control\noption abstol=1e-12\nrun\nac dec 10 1 1g\ndc v1 0 1 0.1\n" \
           "* run in a comment\nnoise v(a) v1 dec 10 1 1g\n.endc\n.end\n"
    text = opscan.op_only(deck)
    control = text[text.index(".control"):]
    assert control.count("\nop\n") == 3 and "ac dec" not in control and "noise v(a)" not in control
    assert "dc v1 0 1 0.1" in control and "option abstol=1e-12" in control and "* run in a comment" in control
    assert [line.split()[-1] for line in control.splitlines() if line.startswith("echo opscan_op")] == ["6", "7", "8", "10"]
    with pytest.raises(spice.SimError):
        opscan.op_only("* no control\n.end\n")


@pytest.mark.parametrize("deck, log, expected", [
    ("optran 1 1 1 20p 20n 2n\n", "Note: Transient op started\nNote: Ramptime enabled\n", "refused"),
    ("* transient power-up: held\noptran 1 1 1 20p 20n 2n\n", "Note: Transient op started\nNote: Ramptime enabled\n",
     "accepted as a declared power-up"),
    ("* transient power-up: held\noptran 1 1 1 20p 20n 2n\n", "Note: Transient op started\n", "refused"),
    ("* transient power-up: held\n", "Note: Transient op started\nNote: Ramptime enabled\n", "refused"),
    ("optran 1 1 1 20p 20n 2n\n", "Note: Source stepping completed\n", "no fallback")])
def test_the_runners_verdict_on_a_fallback(deck, log, expected):
    assert opscan.verdict(deck, log) == expected
