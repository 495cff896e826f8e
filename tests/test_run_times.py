"""Tests of benches/run_times.py on run folders with known times."""

import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "benches"))
import run_times  # noqa: E402


def make_run(spec, bench, run, start, end, post=None):
    d = spec / bench / run
    d.mkdir(parents=True)
    for name, t in (("run.log.cmd", start), ("run.log", end)) + ((("post.log", post),) if post else ()):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))


def test_known_minutes_by_corner(tmp_path):
    make_run(tmp_path, "ota_dc", "tt_vdd_1.08", 1000, 1060)                 # 1 min
    make_run(tmp_path, "ota_dc", "ss_cold_sample_1", 1000, 1120)            # 2 min
    make_run(tmp_path, "ota_dc", "ss_cold_sample_2", 1000, 1180)            # 3 min
    make_run(tmp_path, "settle", "tt", 1000, 1030, post=1300)               # 5 min with its post
    out = run_times.table(tmp_path).splitlines()
    assert out[0] == "| bench | ss_cold | tt | all |"
    assert out[2] == "| ota_dc | 5.0 | 1.0 | 6.0 |"
    assert out[3] == "| settle | 0.0 | 5.0 | 5.0 |"
    assert out[4] == "| all | 5.0 | 6.0 | 11.0 |"


def test_missing_log_or_empty_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times.table(tmp_path)
    d = tmp_path / "power" / "tt"
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        run_times.table(tmp_path)


def test_command_bench_minutes(tmp_path):
    # a command bench's folder holds command.log.cmd and command.log in place of run.log*
    d = tmp_path / "model" / "tt"
    d.mkdir(parents=True)
    for name, t in (("command.log.cmd", 1000), ("command.log", 1240)):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))
    assert run_times.table(tmp_path).splitlines()[2] == "| model | 4.0 | 4.0 |"
    (d / "command.log").unlink()                       # a command with no log fails
    with pytest.raises(ValueError):
        run_times.table(tmp_path)
