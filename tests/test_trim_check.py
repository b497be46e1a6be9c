import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_check  # noqa: E402
import trim_files  # noqa: E402
import vectors  # noqa: E402

CODES = (37, 0, 63, 25, 38, 12, 51, 1)


def test_levels_follow_the_codes():
    levels = trim_check.levels(CODES)
    assert [levels[f"dac_code{n}"] for n in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"dac_code{n}"] for n in range(6, 18)] == [0] * 6 + [1] * 6
    assert levels["dac_code18"] == 1 and levels["dac_code23"] == 0
    assert levels["trim_search"] == 0


def test_good_trim_is_read(tmp_path):
    trim = trim_check.read_trim(trim_files.write_trim(tmp_path, CODES))
    assert trim["codes"] == list(CODES)
    assert trim_check.check_held(trim_files.write_held(tmp_path, ["a", "b"], CODES, supply=1.08), CODES, ["a", "b"])


@pytest.mark.parametrize("change, message", [
    ({"temp": 85.0}, "85 C"),
    ({"temp": 27.1}, "27.1 C"),
    ({"vdd": 1.08}, "1.08 V"),
    ({"done": 0}, "done"),
    ({"codes": (37,) * 7 + (64,)}, "6-bit"),
    ({"codes": (37,) * 7 + (36.5,)}, "6-bit"),
])
def test_bad_trim_fails(tmp_path, change, message):
    trim_files.write_trim(tmp_path, **change)
    with pytest.raises(vectors.BenchDataError, match=message):
        trim_check.read_trim(tmp_path)


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("", "empty"),
    ("vdd 1.2\ntemp 27\ndone 1\n", "lacks code0"),
    ("vdd 1.2\ntemp warm\n", "garbled"),
    ("vdd 1.2\nvdd 1.2\n", "garbled"),
])
def test_garbled_trim_file_fails(tmp_path, content, message):
    if content is not None:
        (tmp_path / "trim.txt").write_text(content)
    with pytest.raises(vectors.BenchDataError, match=message):
        trim_check.read_trim(tmp_path)


@pytest.mark.parametrize("moved", [
    ("b", "dac_code0", 0.9, 1.2),
    ("b", "dac_code1", 0.0, 0.2),
    ("a", "trim_search", 0.0, 1.2),
])
def test_pin_that_moved_fails(tmp_path, moved):
    trim_files.write_held(tmp_path, ["a", "b"], CODES, moved=moved)
    with pytest.raises(vectors.BenchDataError, match=f"{moved[1]} moved .* transient {moved[0]}"):
        trim_check.check_held(tmp_path, CODES, ["a", "b"])


def test_other_codes_fail(tmp_path):
    trim_files.write_held(tmp_path, ["a"], CODES)
    with pytest.raises(vectors.BenchDataError, match="moved"):
        trim_check.check_held(tmp_path, (38,) + CODES[1:], ["a"])


def test_missing_run_or_file_fails(tmp_path):
    with pytest.raises(vectors.BenchDataError, match="missing"):
        trim_check.check_held(tmp_path, CODES, ["a"])
    trim_files.write_held(tmp_path, ["a"], CODES)
    with pytest.raises(vectors.BenchDataError, match="transient b"):
        trim_check.check_held(tmp_path, CODES, ["a", "b"])


def test_garbled_held_file_fails(tmp_path):
    (tmp_path / "held.txt").write_text("a 1.2 dac_code0 low 1.2\n")
    with pytest.raises(vectors.BenchDataError, match="garbled"):
        trim_check.check_held(tmp_path, CODES, ["a"])
