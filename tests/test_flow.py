import pytest

from flow.run import (FlowError, constraint_figures, design_figures, global_route_overflow, printed_variable,
                      route_violations, slacks, stage_seconds)

REPORT = """\
slack slow max 1.5e-10
slack slow min 3.1e-11
slack fast max 9.2e-10
slack fast min 1.2e-11
"""


def test_slacks_in_ns():
    figures = slacks(REPORT)
    assert figures["setup_slack_ns"] == pytest.approx(0.150)
    assert figures["hold_slack_ns"] == pytest.approx(0.012)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.150)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.012)


def test_worst_corner_in_either_order():
    swapped = REPORT.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    for text in (REPORT, swapped):
        figures = slacks(text)
        assert figures["setup_slack_ns"] == pytest.approx(0.150)
        assert figures["hold_slack_ns"] == pytest.approx(0.012)


def test_negative_slack_kept():
    figures = slacks(REPORT.replace("slow max 1.5e-10", "slow max -4.2e-10"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.420)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast min"):
        slacks(REPORT.replace("slack fast min 1.2e-11\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unparsed"):
        slacks(REPORT.replace("1.2e-11", "1.2e-1x"))


def test_untimed_corner_fails():
    with pytest.raises(FlowError, match="no path timed"):
        slacks(REPORT.replace("9.2e-10", "1e+30"))


POWER_TABLE = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.00e-04   1.00e-05   1.00e-07   2.10e-04  60.0%
Total                  3.00e-04   5.00e-05   1.00e-07   {total} 100.0%
"""

DESIGN = ("cells 10412\nDesign area 1603 um^2 52% utilization.\n"
          + "power slow\n" + POWER_TABLE.format(total="3.50e-04")
          + "power fast\n" + POWER_TABLE.format(total="7.00e-04")
          + "Warning: There are 3 unconstrained endpoints.\nreport done\n")


def test_design_figures():
    figures = design_figures(DESIGN)
    assert figures["cells"] == 10412
    assert figures["area_um2"] == pytest.approx(1603)
    assert figures["utilization_pct"] == pytest.approx(52)
    assert figures["vectorless_power_slow_mw"] == pytest.approx(0.35)
    assert figures["vectorless_power_fast_mw"] == pytest.approx(0.70)
    assert figures["unconstrained_endpoints"] == 3
    assert design_figures(DESIGN.replace("Warning: There are 3 unconstrained endpoints.\n", ""))[
        "unconstrained_endpoints"] == 0


def test_report_cut_short_fails():
    with pytest.raises(FlowError, match="stopped before its end"):
        design_figures(DESIGN.replace("report done\n", ""))


def test_design_figures_missing_or_garbled_power_fails():
    with pytest.raises(FlowError, match="both corners"):
        design_figures(DESIGN.replace("power fast\n", ""))
    with pytest.raises(FlowError, match="unparsed power"):
        design_figures(DESIGN.replace("7.00e-04", "7.00e-0x"))


def test_route_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations(report) == 0
    report.write_text("violation type: Short\n\tsrcs: net:n1 net:n2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
                      "violation type: EOL\n\tsrcs: net:n3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer M3\n")
    assert route_violations(report) == 2


def test_route_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FlowError, match="no detailed-route report"):
        route_violations(tmp_path / "absent.rpt")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("something else\n")
    with pytest.raises(FlowError, match="unparsed"):
        route_violations(report)


GRT_LOG = """\
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
---------------------------------------------------------------------------------------
M2               12000          5000          41.67%             0 /  0 /  0
Total            90000         30000          33.33%             2 /  1 /  3
"""


def test_global_route_overflow(tmp_path):
    log = tmp_path / "5_1_grt.log"
    log.write_text(GRT_LOG)
    assert global_route_overflow(log) == 3
    log.write_text("no table here\n")
    with pytest.raises(FlowError, match="no congestion report"):
        global_route_overflow(log)
    with pytest.raises(FlowError, match="no global-route log"):
        global_route_overflow(tmp_path / "absent.log")


def test_printed_variable():
    text = "make: Entering directory\nWC_NLDM_LIB_FILES: /lib/a_SS.lib.gz /lib/b_SS.lib\n"
    assert printed_variable(text, "WC_NLDM_LIB_FILES") == "/lib/a_SS.lib.gz /lib/b_SS.lib"
    with pytest.raises(FlowError, match="no BC_NLDM_LIB_FILES"):
        printed_variable(text, "BC_NLDM_LIB_FILES")
    with pytest.raises(FlowError, match="no WC_NLDM_LIB_FILES"):
        printed_variable("WC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES")


CHECK = "clock ref_clk ports 1\nclock pclk ports 1\nclock div_clk ports 1\ncheck done\n"


def test_constraints_clean():
    figures, portless = constraint_figures(CHECK)
    assert figures == {"unconstrained_endpoints": 0, "clocks_without_port": 0}
    assert portless == []


def test_constraints_lost_clock():
    text = CHECK.replace("div_clk ports 1", "div_clk ports 0").replace(
        "check done", "Warning: There are 36 unconstrained endpoints.\ncheck done")
    figures, portless = constraint_figures(text)
    assert figures == {"unconstrained_endpoints": 36, "clocks_without_port": 1}
    assert portless == ["div_clk"]
    figures, portless = constraint_figures(CHECK.replace("ref_clk ports 1", "ref_clk ports 0"))
    assert figures["clocks_without_port"] == 1
    assert portless == ["ref_clk"]


def test_constraints_missing_or_garbled_fails():
    with pytest.raises(FlowError, match="stopped before its end"):
        constraint_figures(CHECK.replace("check done\n", ""))
    with pytest.raises(FlowError, match="no clock"):
        constraint_figures("check done\n")
    with pytest.raises(FlowError, match="unparsed clock"):
        constraint_figures(CHECK.replace("pclk ports 1", "pclk ports one"))


def test_stage_seconds(tmp_path):
    end = "Elapsed time: 0:01.32[h:]min:sec. CPU time: user {user} sys {system} (99%). Peak memory: 97172KB.\n"
    for name, user, system in (("1_1_yosys_canonicalize", 1.15, 0.17), ("1_2_yosys", 31.18, 0.79),
                               ("5_1_grt", 177.73, 3.62), ("5_2_route", 1850.0, 29.0), ("6_report", 27.0, 1.0)):
        (tmp_path / f"{name}.log").write_text("some lines\n" + end.format(user=user, system=system))
    (tmp_path / "5_3_fillcell.log").write_text("a stage cut short\n")
    found = stage_seconds(tmp_path)
    assert found == pytest.approx({"synthesis": 33.29, "global routing": 181.35, "detailed routing": 1879.0,
                                   "fill and final report": 28.0})
