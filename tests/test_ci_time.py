import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import ci_time  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "fast_hot_1v8"]


def run_folder(root, group, bench, case, start, end):
    folder = root / group / bench / case
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_times_and_corners_of_known_runs(tmp_path):
    run_folder(tmp_path, "spec", "run", "fast_hot_1v8", 1000, 1600)
    run_folder(tmp_path, "spec", "run", "fast_hot", 1000, 1300)
    run_folder(tmp_path, "spec", "psrr", "tt_iload_0.0001", 1000, 1040)
    run_folder(tmp_path, "spec", "psrr", "tt_iload_0.01", 1000, 1020)
    entries = sorted(ci_time.runs(tmp_path))
    assert entries == [("spec", "psrr", "tt_iload_0.0001", 40.0), ("spec", "psrr", "tt_iload_0.01", 20.0),
                       ("spec", "run", "fast_hot", 300.0), ("spec", "run", "fast_hot_1v8", 600.0)]
    assert ci_time.corner_of("fast_hot_1v8", CORNERS) == "fast_hot_1v8"
    assert ci_time.corner_of("fast_hot_iload_0.01", CORNERS) == "fast_hot"
    text = ci_time.table(entries, CORNERS)
    assert "| spec | run | 2 |  |  | 300 | 600 |  | fast_hot_1v8 | 600 |" in text
    assert "| spec | psrr | 2 | 60 |  |  |  |  | tt_iload_0.0001 | 40 |" in text


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(ci_time.TimeError):
        ci_time.runs(tmp_path)
