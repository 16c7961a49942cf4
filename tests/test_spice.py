import contextvars
import resource
import threading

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


def test_off_corner_run_keeps_signoffs_wire_loads(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text('* tt\n.temp 25\n.include "/any/where/ip/wire_double.spice"\n')
    netlist.write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RFAC": "1.0",
                       "SIGNOFF_CFAC": "1.0"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = spice.prepare(tmp_path / "cold", spice.corner(temp=-40))
    written = (folder / "header.spice").read_text()
    assert ".temp -40" in written and "ip/wire_double.spice" in written and "ip/wire.spice" not in written
    assert str(netlist) in (folder / "cells.spice").read_text()


def test_signoff_header_without_a_wire_include_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spice.SimError, match="wire-load includes"):
        spice.signoff_wire()


def test_a_run_over_its_cpu_limit_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("* long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 1m 0 1p\n.endc\n.end\n")
    with pytest.raises(spice.SimError, match="CPU-minutes"):
        spice.run(deck, tmp_path, minutes=0.02)


def test_waited_keeps_stdout_then_stderr_and_the_exit_code(tmp_path):
    code, text = spice._waited(["sh", "-c", "printf 'out\\r\\nnext\\n'; echo err >&2; exit 3"], tmp_path, None, 1)
    assert (code, text) == (3, "out\nnext\nerr\n")
    code, _ = spice._waited(["sh", "-c", "kill -9 $$"], tmp_path, None, 1)
    assert code == -9


def test_waited_charges_the_childs_own_cpu_time(tmp_path):
    ledger = spice.Ledger()
    burn = ["python3", "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]

    def measured():
        spice.LEDGER.set(ledger)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice._waited(burn, tmp_path, None, 1)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    spent = contextvars.copy_context().run(measured)
    assert spent >= 0.3 and ledger.runs == 1
    assert ledger.seconds == pytest.approx(spent, abs=1e-5)
    # outside a ledger's context nothing is charged
    spice._waited(burn, tmp_path, None, 1)
    assert ledger.runs == 1 and spice.LEDGER.get() is None


def test_a_run_takes_its_turn_and_charges_its_ledger(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("* short run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 20n 0 1p\n"
                    "echo lovat_run_complete\n.endc\n.end\n")
    ledger, turns = spice.Ledger(), []
    limit = spice.RunLimit(1)

    def turn():
        turns.append(limit.free)
        return limit.turn(0)

    def one():
        spice.LEDGER.set(ledger)
        spice.TURN.set(turn)
        return spice.run(deck, tmp_path, minutes=1)

    assert "lovat_run_complete" in contextvars.copy_context().run(one)
    assert turns == [1] and limit.free == 1 and ledger.runs == 1 and ledger.seconds > 0


def wait_until(condition):
    for _ in range(3000):
        if condition():
            return
        threading.Event().wait(0.01)
    raise AssertionError("the threads never reached the state the test waits for")


def test_run_limit_holds_runs_to_its_count():
    limit = spice.RunLimit(2)
    guard = threading.Lock()
    inside, most = [0], [0]
    both_in = threading.Barrier(2, timeout=30)

    def held():
        with limit.turn(0):
            with guard:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            both_in.wait()
            with guard:
                inside[0] -= 1

    threads = [threading.Thread(target=held) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(60)
    assert most[0] == 2 and limit.free == 2 and not limit.waiting


def test_run_limit_serves_the_lowest_rank_first_and_equal_ranks_in_turn():
    limit = spice.RunLimit(1)
    order, release = [], threading.Event()

    def held(rank, label):
        with limit.turn(rank):
            order.append(label)
            if label == "holder":
                release.wait(30)

    holder = threading.Thread(target=held, args=(9, "holder"))
    holder.start()
    wait_until(lambda: order == ["holder"])
    # queue behind the holder one at a time, so that the order of coming is known
    waiters = []
    for rank, label in ((5, "a"), (1, "b"), (3, "c"), (1, "d")):
        waiters.append(threading.Thread(target=held, args=(rank, label)))
        waiters[-1].start()
        wait_until(lambda: len(limit.waiting) == len(waiters))
    release.set()
    for thread in [holder] + waiters:
        thread.join(30)
    assert order == ["holder", "b", "d", "c", "a"] and limit.free == 1


def test_run_limit_refuses_no_slot():
    with pytest.raises(ValueError):
        spice.RunLimit(0)


# Newton from 0 V overshoots the steep element by hundreds of volts and never settles; with gmin and source
# stepping off, ngspice 45 then takes the operating point from a transient run.
FORCED = """* operating point probe
i1 0 x 0
b1 x 0 i = 1m*tanh(20*(v(x) - 0.5)) + 1u*(v(x) - 0.5)
c1 x 0 1f
.options gminsteps=0 srcsteps=0
{cards}
.control
{control}
echo x_v = $&level
echo lovat_run_complete
.endc
.end
"""


OP = "op\nlet level = v(x)"
TRAN = "let level = v(x)[0]"


def forced(tmp_path, cards="", control=OP):
    deck = tmp_path / "probe.sp"
    deck.write_text(FORCED.format(cards=cards, control=control))
    return deck


def test_an_operating_point_from_the_transient_fallback_fails(tmp_path):
    with pytest.raises(spice.SimError, match="no dc operating point"):
        spice.run(forced(tmp_path), tmp_path, minutes=1)
    assert "Note: Transient op started" in (tmp_path / "probe.log").read_text()


@pytest.mark.parametrize("cards, control", [(".nodeset v(x)=0.45", OP), (".ic v(x)=0.45", "tran 1p 20p 0 1p\n" + TRAN)])
def test_the_same_deck_with_a_nodeset_or_an_initial_condition_passes(tmp_path, cards, control):
    found = spice.values(spice.run(forced(tmp_path, cards, control), tmp_path, minutes=1))
    assert "Transient op started" not in (tmp_path / "probe.log").read_text()
    assert found["x_v"] == pytest.approx(0.5 if control == OP else 0.45, abs=1e-4)


def test_a_declared_power_up_from_uic_passes(tmp_path):
    cards = "* transient power-up: x starts at 0 V and is read once it has settled\n.tran 1p 20p 0 1p uic"
    found = spice.values(spice.run(forced(tmp_path, cards, "run\nlet level = v(x)[length(v(x)) - 1]"), tmp_path, minutes=1))
    assert "Transient op started" not in (tmp_path / "probe.log").read_text()
    assert found["x_v"] == pytest.approx(0.5, abs=1e-3)


def test_a_declared_power_up_passes_the_fallback_only_with_a_supply_ramp(tmp_path):
    cards = "* transient power-up: the probe's state once its supplies have ramped"
    ramped = spice.values(spice.run(forced(tmp_path, cards, "optran 1 0 0 10p 2n 1n\n" + OP), tmp_path, minutes=1))
    assert ramped["x_v"] == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(spice.SimError, match="declares a transient power-up"):
        spice.run(forced(tmp_path, cards, "optran 1 0 0 10p 2n 0\n" + OP), tmp_path, minutes=1)
    with pytest.raises(spice.SimError, match="did not ramp the supplies"):
        spice.run(forced(tmp_path, cards + "\n.tran 1p 20p 0 1p uic", "optran 1 0 0 10p 2n 0\n" + OP), tmp_path, minutes=1)


@pytest.mark.parametrize("declaration", ["* transient power-up:", "* transient power-up: one\n* transient power-up: two"])
def test_a_power_up_needs_one_reason(declaration):
    with pytest.raises(spice.SimError, match="once, with its reason"):
        spice.power_up(declaration + "\n.tran 1p 1n 0 1p uic\n", "deck")


def test_check_fails_on_the_fallback_without_the_deck():
    with pytest.raises(spice.SimError, match="no dc operating point"):
        spice.check("Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD, "deck")


def test_every_deck_whose_fallback_ramps_the_supplies_says_why():
    ramped = []
    for deck in sorted((spice.ROOT / "tb").glob("*.sp")):
        text = deck.read_text()
        if [ramp for ramp in spice.OPTRAN_RAMP.findall(text) if ramp != "0"]:
            ramped.append(deck.name)
            assert spice.power_up(text, deck.name)
    assert ramped == ["dco.sp", "dco_carry.sp", "dco_supply_path.sp", "loop_tune.sp", "ring_kicks.sp"]
