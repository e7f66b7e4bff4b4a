"""Short tests of tools/ci_time.py: known sums, folders kept apart, an empty folder fails."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import ci_time  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_by_bench(tmp_path):
    write(tmp_path / "spec/access/tt/run.log", "x\nTotal analysis time (seconds) = 100.5\n")
    write(tmp_path / "spec/access/ss_cold/run.log", "Total analysis time (seconds) = 20\n")
    write(tmp_path / "spec/snm/tt_1/run.log", "read_snm_mv = 80\n")
    write(tmp_path / "faults/f1/spec/rowread/tt/run.log", "Total analysis time (seconds) = 7\n")
    rows = ci_time.bench_times(tmp_path)
    assert rows[("rows", "access")] == [2, 2, pytest.approx(120.5)]
    assert rows[("rows", "snm")] == [1, 0, 0.0]
    assert rows[("faults/f1", "rowread")] == [1, 1, pytest.approx(7.0)]


def test_no_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_time.bench_times(tmp_path)
