import pytest

from model import params
from model.logic_bench import ROUND


@pytest.fixture
def round_file(tmp_path):
    path = tmp_path / "round.txt"
    params.write(path, ROUND)
    return path


def test_written_file_reads_back(round_file):
    table = params.read(round_file)
    assert table == {name: (value if name == "corner" else float(value)) for name, value in ROUND.items()}


def test_comments_and_blank_lines_are_skipped(round_file):
    round_file.write_text("# block figures\n\n" + round_file.read_text().replace("\n", "  # from a run\n", 1))
    assert params.read(round_file)["corner"] == "round"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tdc_step 5e-12", "tdc_step"), "expected 'name value'"),
    (lambda text: text.replace("tdc_step 5e-12", "tdc_step 5e-12 s"), "expected 'name value'"),
    (lambda text: text.replace("tdc_step 5e-12", "tdc_step five"), "is not a number"),
    (lambda text: text.replace("tdc_step 5e-12", "tdc_step nan"), "tdc_step is nan"),
    (lambda text: text.replace("tdc_step 5e-12", "tdc_stpe 5e-12"), "unknown parameter tdc_stpe"),
    (lambda text: text.replace("tdc_step 5e-12\n", ""), "missing tdc_step"),
    (lambda text: text + "tdc_step 5e-12\n", "tdc_step is given twice"),
])
def test_bad_files_fail_with_the_line(round_file, change, message):
    round_file.write_text(change(round_file.read_text()))
    with pytest.raises(params.ParamError, match=message):
        params.read(round_file)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError, match="can't be read"):
        params.read(tmp_path / "absent.txt")


def test_files_sort_by_temperature_and_may_not_share_one(tmp_path):
    paths = []
    for temp in (125, -40):
        paths.append(tmp_path / f"t{temp}.txt")
        params.write(paths[-1], dict(ROUND, temp_c=temp))
    assert [table["temp_c"] for table in params.read_all(paths)] == [-40, 125]
    params.write(paths[1], dict(ROUND, temp_c=125))
    with pytest.raises(params.ParamError, match="share a temperature"):
        params.read_all(paths)


def test_frequency_has_the_fit_and_fine_sign():
    table = dict(ROUND)
    # band 1 at tap 74: vreg = 0.378 + 0.1147 + 0.0001 - 0.03 = 0.4628 V, 0.0128 V above the fit's centre
    assert params.frequency(table, 1, 74, 64) == pytest.approx(3.8e9 + 1.6e10 * 0.0128, rel=1e-9)
    assert params.frequency(table, 1, 74, 65) < params.frequency(table, 1, 74, 64)
    assert params.frequency(table, 1, 74, 74) == pytest.approx(params.frequency(table, 1, 74, 64) * (1 - 2e-3), rel=1e-9)


def test_codes_reach_the_target_with_the_fine_word_inside():
    band, tap, fine = params.codes(ROUND, 4.0e9)
    assert abs(params.frequency(ROUND, band, tap, fine) / 4.0e9 - 1) < 1e-4
    assert 32 <= fine <= 96


def test_codes_fail_out_of_range():
    with pytest.raises(params.ParamError, match="no band, tap and fine word"):
        params.codes(ROUND, 9.0e9)
