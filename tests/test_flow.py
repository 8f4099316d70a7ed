import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

ROUTER_LOG = """[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""
VIOLATION = """violation type: Short
\tsrcs: net12 net31
\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer Metal2
"""


def routed(folder, report, last):
    (folder / "5_route_drc.rpt").write_text(report)
    (folder / "5_2_route.log").write_text(ROUTER_LOG.format(last=last))
    return flow_run.route_violations(folder, folder)


# Routing violations
def test_clean_route_reads_zero(tmp_path):
    assert routed(tmp_path, "", 0) == 0


def test_violations_are_counted(tmp_path):
    assert routed(tmp_path, VIOLATION * 2, 2) == 2


@pytest.mark.parametrize("report, last", [
    (VIOLATION, 0),               # report and router disagree
    ("something else\n", 0),      # report that cannot be read
])
def test_unreadable_or_disagreeing_route_fails(tmp_path, report, last):
    with pytest.raises(flow_run.FlowError):
        routed(tmp_path, report, last)


def test_missing_route_report_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTER_LOG.format(last=0))
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(tmp_path, tmp_path)


# Slacks
def test_slacks_are_read():
    assert flow_run.read_slacks("setup_slack 11.1700\nhold_slack 0.0874\n", "fast") == \
        {"setup_slack": 11.17, "hold_slack": 0.0874}


@pytest.mark.parametrize("text", [
    "setup_slack 11.17\n",
    "setup_slack 11.17\nhold_slack 0.1\nhold_slack 0.2\n",
    "setup_slack 11.17\nhold_slack nan\n",
    "setup_slack 1e30\nhold_slack 0.1\n",
    "setup_slack INF\nhold_slack 0.1\n",
])
def test_missing_or_unconstrained_slack_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_slacks(text, "slow")


# A flow that cannot start prints no figure
def test_missing_flow_fails():
    env = dict(os.environ, FLOW_HOME=str(ROOT / "nowhere"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
