"""Testbench CPU times from a sign-off run's folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from run_times import RunTimeError, read_runs, table  # noqa: E402


def write_run(spec, bench, run, seconds, extra=""):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    text = f"{extra}\nNo. of Data Rows : 10\nTotal analysis time (seconds) = {seconds}\n"
    if seconds is None:
        text = f"{extra}\nNo. of Data Rows : 10\n"
    (folder / "run.log").write_text(text)


def test_times_of_known_runs_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec, "step", "tt", 600)
    write_run(spec, "step", "ss_cold", 1200, "Error: timestep too small")
    write_run(spec, "regulation", "tt_iload_0.0", 120)
    write_run(spec, "regulation", "tt_iload_1e-05", 300)
    runs = read_runs(tmp_path, ["step", "regulation"])
    assert runs["step"] == {"ss_cold": (1200.0, True), "tt": (600.0, False)}
    text = table(runs)
    print(text)
    assert "| step | 2 | 10.0 min | 20.0 min (ss_cold) | 30 min | ss_cold |" in text
    assert "| regulation | 2 | 5.0 min | 5.0 min (tt_iload_1e-05) | 7 min | none |" in text
    assert "| all | 4 | | | 37 min | |" in text


def test_a_run_without_its_time_fails(tmp_path):
    write_run(tmp_path / "spec", "step", "tt", None)
    with pytest.raises(RunTimeError):
        read_runs(tmp_path, ["step"])


def test_a_missing_testbench_fails(tmp_path):
    write_run(tmp_path / "spec", "step", "tt", 60)
    with pytest.raises(RunTimeError):
        read_runs(tmp_path, ["step", "function"])
    with pytest.raises(RunTimeError):
        read_runs(tmp_path / "nothing", ["step"])
