import json

import pytest

from sim import doc_tables as wire_table


def sign_off_run(folder, values, status):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": name, "status": state, "text": text} for name, (state, text) in status.items()]}}}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},ps,schematic" for (row, where), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


ROWS = [("lock_error", None, 20.0, "ps", False), ("offset", -5.0, 5.0, "ps", False), ("ramp_phase", None, 60.0, "ps", False)]


def test_margins_and_moves(tmp_path):
    base = wire_table.run(sign_off_run(tmp_path / "a", {("lock_error", "ss"): 11.0, ("lock_error", "tt"): 7.0,
                                                        ("offset", "tt"): -4.0}, {"lock_error": ("pass", "")}))
    doubled = wire_table.run(sign_off_run(tmp_path / "b", {("lock_error", "ss"): 21.5, ("lock_error", "tt"): 7.5,
                                                           ("offset", "tt"): 3.0}, {"ramp_phase": ("fail", "no bench")}))
    text = wire_table.table(ROWS, base, doubled, ("0.15 fF", "0.30 fF"))
    lines = text.splitlines()
    assert lines[2].startswith("| lock_error | tt |") and lines[3].startswith("| lock_error | ss |")
    assert "| 11 | 9 | 21.5 | -1.5 | 10.5 |" in lines[3]
    assert "| -4 | 1 | 3 | 2 | 7 |" in lines[4]
    assert "no figure" in lines[5] and "no bench" in lines[5]


def test_missing_report_fails(tmp_path):
    with pytest.raises(wire_table.TableError):
        wire_table.run(tmp_path)


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "wire-load.md"
    document.write_text(f"# Wire loads\n\nAbove.\n\n{wire_table.BEGIN}\nold\n{wire_table.END}\n\nBelow.\n")
    wire_table.write(document, "| new |")
    text = document.read_text()
    assert "old" not in text and "| new |" in text and "Above." in text and "Below." in text
    document.write_text("no markers\n")
    with pytest.raises(wire_table.TableError):
        wire_table.write(document, "| new |")


def test_datasheet_marks_each_source(tmp_path):
    one = wire_table.run(sign_off_run(tmp_path / "a", {("lock_offset", "ss"): 8.2, ("lock_time", "tt"): 76.0,
                                                       ("bandwidth_low", "ff"): 7.0}, {"model_match": ("fail", "")}))
    rows = [("lock_offset", None, 20.0, "ps", False, "worst TDC zero (schematic)"),
            ("lock_time", None, 160.0, "ns", False, "time to lock (closed loop)"),
            ("bandwidth_low", 4.0, None, "MHz", False, "smallest bandwidth (model)"),
            ("model_match", None, 20.0, "%", False, "model against transistors")]
    lines = wire_table.figures(rows, one, "run X").splitlines()
    assert lines[2] == "| lock_offset | worst TDC zero | at most 20 ps |  | 8.2 |  | schematic |"
    assert lines[3].endswith("| 76 |  |  | settling run (TDC on transistors, oscillator and divider behavioural) |")
    assert lines[4].endswith("|  |  | 7 | model |")
    assert "no figure (fail)" in lines[5]
    assert lines[-1] == "Every figure above is from run X."
    assert wire_table.source("logic_power", "") == "logic layout, with the logic bench's activity"
    assert wire_table.source("logic_cases", "") == "logic bench"


def test_a_corner_missing_from_values_comes_from_the_bench_log(tmp_path):
    folder = sign_off_run(tmp_path / "a", {("range_low", "tt"): 1.4}, {})
    (folder / "report.json").unlink()
    for corner, text in {"tt": "lock_ns = 84.000\nlock_err_ps = 13.538\n", "ss": "lock_ns = 108.000\n", "ff": "tuning_cpu_s = 849.5\n"}.items():
        (folder / "spec" / "loop" / corner).mkdir(parents=True)
        (folder / "spec" / "loop" / corner / "command.log").write_text(text)
    (folder / "spec" / "ramp" / "tt_vdd_0.665").mkdir(parents=True)
    (folder / "spec" / "ramp" / "tt_vdd_0.665" / "command.log").write_text("phase_err_ps = 40.68\n")
    values, status = wire_table.run(folder)
    assert status == {}
    assert values[("lock_time", "tt")] == 84.0 and values[("lock_time", "ss")] == 108.0
    assert values[("lock_error", "tt")] == 13.538 and ("lock_time", "ff") not in values
    assert values[("ramp_phase", "tt vdd=0.665")] == 40.68
    assert values[("range_low", "tt")] == 1.4
    assert values[("lock_time_tt", "tt")] == 84.0 and ("lock_time_tt", "ss") not in values
