import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
BENCH_FILES = ["rtl/thrim_ctl.sv", "benches/logic.py", "benches/thrim_ctl_model.sv",
               "benches/thrim_ctl_tb.sv", "benches/thrim_ctl_reset_tb.sv"]

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def copy_project(folder, patch=None):
    for name in BENCH_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def run_bench(folder, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "work"))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, str(folder / "benches" / "logic.py")], env=env,
                            capture_output=True, text=True, timeout=600)
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        found[name] = int(value)
    return found


def fake_tool(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


# The bench as committed
def test_bench_prints_both_figures(tmp_path):
    result = run_bench(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == ["failures", "unknown_outputs"]
    assert all(value >= 0 for value in found.values())
    assert "seed" in result.stderr


# Broken copies of the RTL
@pytest.mark.parametrize("patch, figure", [
    (FAULTS / "ctl_no_tracking.patch", "failures"),
    (CASES / "ctl_unsigned_step.patch", "failures"),
    (CASES / "ctl_sync_reset.patch", "unknown_outputs"),
])
def test_broken_rtl_is_caught(tmp_path, patch, figure):
    result = run_bench(copy_project(tmp_path, patch))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[figure] > 0


# A bench that cannot run prints no figure
def test_missing_iverilog_fails(tmp_path):
    folder = copy_project(tmp_path)
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("vvp"), tools / "vvp")
    result = run_bench(folder, path=str(tools))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog" in result.stderr


def test_compile_error_fails(tmp_path):
    folder = copy_project(tmp_path)
    rtl = folder / "rtl" / "thrim_ctl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_bench(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("script", [
    'echo "failures = many"; echo "unknown_outputs = 0"',
    'echo "failures = 0"; echo "failures = 0"; echo "unknown_outputs = 0"',
    'echo "nothing to report"',
    'echo "failures = 0"; echo "unknown_outputs = 0"; exit 3',
])
def test_garbled_or_crashed_run_fails(tmp_path, script):
    folder = copy_project(tmp_path)
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    fake_tool(tools, "vvp", script)
    result = run_bench(folder, path=f"{tools}:{os.environ['PATH']}")
    assert result.returncode != 0
    assert result.stdout == ""


# Reading of the figure lines
def test_figure_reads_one_line():
    assert logic.figure("failures", "seed 3\nfailures = 12\n") == 12


@pytest.mark.parametrize("text", [
    "",
    "failures = 1\nfailures = 1\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures: 0\n",
])
def test_figure_refuses_missing_or_garbled_lines(text):
    with pytest.raises(logic.LogicError):
        logic.figure("failures", text)
