import pytest

from bench import blocks, ramp
from model import params, run
from model.logic_bench import ROUND
from sim import spice


def test_a_failed_measurement_fails_the_bench_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    def broken(point, folder, band=None, reference=None):
        raise spice.SimError("loop_tune.sp: ngspice printed 'Timestep too small'")

    monkeypatch.setattr(blocks, "temperature_values", broken)
    assert ramp.main(["--corner", "tt", "--vdd", "0.665", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "Timestep too small" in err and "slips =" not in out and "phase_err_ps =" not in out


def test_cold_and_held_figures_reach_every_file_and_the_band_is_checked(monkeypatch, tmp_path):
    held_keys = ("tdc_step", "tdc_zero", "tdc_range", "tdc_paired", "div_fmax", "div_restart_early", "div_restart_late",
                 "ladder_release_v")
    moving = {key: value for key, value in ROUND.items() if key not in held_keys}
    band = params.codes(ROUND, 4.0e9)[0]
    calls = []

    def temperature_values(point, folder, band=None, reference=None):
        calls.append((point.temp, reference))
        return moving | {"temp_c": point.temp}, {"band": band_taken}, 5.0e9

    def model_parameters(point, folder, band=None, held=None, reference=None):
        calls.append((point.temp, reference))
        folder.mkdir(parents=True, exist_ok=True)
        return blocks.parameters.write(folder / "lovat.params", moving | {"temp_c": point.temp} | held)

    held = {key: ROUND[key] for key in held_keys}
    monkeypatch.setattr(blocks, "temperature_values", temperature_values)
    monkeypatch.setattr(blocks, "model_parameters", model_parameters)
    monkeypatch.setattr(blocks, "held_jobs", lambda point, folder, reach: [])
    monkeypatch.setattr(blocks, "held_values", lambda point: held)
    point = spice.corner("tt", vdd=0.665)

    band_taken = band
    files = ramp.measured_files(point, tmp_path, blocks.Parts())
    tables = params.read_all(files)
    assert [table["temp_c"] for table in tables] == [-40, 25, 75, 125]
    assert all(table["tdc_step"] == ROUND["tdc_step"] for table in tables)
    assert [temp for temp, _ in calls] == [-40, 25, 75, 125] and calls[1][1] == {"band": band}

    band_taken = (band + 1) % 4
    with pytest.raises(ramp.ModelError, match="band SAR"):
        ramp.measured_files(point, tmp_path / "other", blocks.Parts())


class FakeVersion:
    stdout = "Verilator 5.0 fake"


def fake_build(calls, fail=False):
    def build(out):
        calls.append(out)
        if fail:
            raise ramp.ModelError("the model's build failed: %Error: lovat_model.sv:1")
        binary = out / "obj" / "lovat_model"
        binary.parent.mkdir(parents=True)
        binary.write_text(f"binary {len(calls)}")
        return binary
    return build


def built_folders(folder):
    return [path for path in folder.iterdir() if path.suffix != ".lock"]


def test_the_model_binary_is_built_once_for_each_content_of_its_sources(monkeypatch, tmp_path):
    source = tmp_path / "lovat_model.sv"
    source.write_text("module lovat_model; endmodule\n")
    calls = []
    monkeypatch.setattr(run, "BINARIES", tmp_path / "binaries")
    monkeypatch.setattr(run, "sources", lambda: [source])
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: FakeVersion())
    monkeypatch.setattr(run, "build", fake_build(calls))

    first, built = run.shared_build()
    assert built and first.read_text() == "binary 1"
    again, built = run.shared_build()
    assert again == first and not built and len(calls) == 1

    source.write_text("module lovat_model; wire changed; endmodule\n")
    changed, built = run.shared_build()
    assert built and changed != first and changed.read_text() == "binary 2"
    assert sorted(path.name for path in built_folders(tmp_path / "binaries")) == sorted([first.parent.parent.name, changed.parent.parent.name])


def test_a_failed_build_leaves_nothing_to_reuse(monkeypatch, tmp_path):
    source = tmp_path / "lovat_model.sv"
    source.write_text("module lovat_model; endmodule\n")
    calls = []
    monkeypatch.setattr(run, "BINARIES", tmp_path / "binaries")
    monkeypatch.setattr(run, "sources", lambda: [source])
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: FakeVersion())
    monkeypatch.setattr(run, "build", fake_build(calls, fail=True))
    with pytest.raises(run.ModelError, match="build failed"):
        run.shared_build()
    assert list(built_folders(tmp_path / "binaries")) == []

    monkeypatch.setattr(run, "build", fake_build(calls))
    binary, built = run.shared_build()
    assert built and binary.is_file() and len(calls) == 2


def test_a_missing_verilator_fails(monkeypatch, tmp_path):
    def missing(*args, **kwargs):
        raise FileNotFoundError("verilator")

    monkeypatch.setattr(run, "BINARIES", tmp_path / "binaries")
    monkeypatch.setattr(run.subprocess, "run", missing)
    with pytest.raises(run.ModelError, match="not on the PATH"):
        run.shared_build()


def test_a_build_that_loses_the_race_takes_the_other_runs_binary(monkeypatch, tmp_path):
    source = tmp_path / "lovat_model.sv"
    source.write_text("module lovat_model; endmodule\n")
    monkeypatch.setattr(run, "BINARIES", tmp_path / "binaries")
    monkeypatch.setattr(run, "sources", lambda: [source])
    monkeypatch.setattr(run.subprocess, "run", lambda *args, **kwargs: FakeVersion())
    calls = []
    monkeypatch.setattr(run, "build", fake_build(calls))
    winner, _ = run.shared_build()
    winner.write_text("the other run's binary")
    keep = winner.parent.parent.rename(tmp_path / "kept")
    ours = fake_build(calls)

    def racing(out):
        keep.rename(winner.parent.parent)
        return ours(out)

    monkeypatch.setattr(run, "build", racing)
    binary, _ = run.shared_build()
    assert binary == winner and binary.read_text() == "the other run's binary"
    assert [path.name for path in built_folders(tmp_path / "binaries")] == [winner.parent.parent.name]
