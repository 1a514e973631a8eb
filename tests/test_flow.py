import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUN = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", RUN)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA = (CASES / "flow_sta_slow.log").read_text()
CHECK = (CASES / "flow_final_check.log").read_text()
DRC = (CASES / "flow_drc_two.rpt").read_text()


def sta_log(setup, hold):
    return (STA.replace("worst slack max 2.9355", f"worst slack max {setup}")
               .replace("worst slack min 0.3941", f"worst slack min {hold}"))


# KNOWN ANSWERS

def test_corner_slack_known():
    # hold 0.3941 is the worse of the two
    assert flow.corner_slack(STA) == pytest.approx(0.3941, abs=1e-6)


def test_violations_known():
    assert flow.drc_count(DRC) == 2
    assert flow.antenna_count(CHECK) == 1
    assert flow.final_violations(DRC, CHECK) == 3


def test_clean_drc_report_is_zero():
    assert flow.drc_count("") == 0
    assert flow.final_violations("", CHECK.replace("Found 1 net", "Found 0 net")) == 0


# WORST OF SETUP AND HOLD

@pytest.mark.parametrize("setup, hold, worst", [
    ("1.5000", "0.2000", 0.2),
    ("0.2000", "1.5000", 0.2),
    ("-0.3000", "0.1000", -0.3),
    ("0.1000", "-0.3000", -0.3),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow.corner_slack(sta_log(setup, hold)) == pytest.approx(worst, abs=1e-9)


# MISSING OR GARBLED

@pytest.mark.parametrize("log", [
    "",
    sta_log("2.9355", "INF"),                                 # unconstrained
    sta_log("nan", "0.3941"),
    sta_log("2.9x55", "0.3941"),
    STA.replace("worst slack min 0.3941\n", ""),              # cut
    STA + "worst slack max 1.0000\n",                         # twice
    STA.replace("Found 0 unannotated", "Found 3 unannotated"),
    STA.replace("Found 0 unannotated drivers.\n", ""),
    STA.replace("check_setup end", "Warning: There are 34 unconstrained endpoints.\ncheck_setup end"),
    STA.replace("check_setup end\n", ""),
    STA + "Error: sta_corner.tcl, 5 cannot open '6_final.spef'.\n",
])
def test_sta_log_fails(log):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(log)


@pytest.mark.parametrize("report", [
    "Number of violations = 2\n",
    "\tsrcs: net:fastb\n\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer Metal1\n",
    DRC + "garbage after the report\n",
])
def test_drc_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.drc_count(report)


@pytest.mark.parametrize("log", [
    CHECK.replace("[INFO ANT-0002] Found 1 net violations.\n", ""),
    CHECK.replace("Found 1 net", "Found one net"),
    CHECK + "[INFO ANT-0002] Found 0 net violations.\n",
    CHECK.replace("final check done\n", ""),                  # openroad stopped early
])
def test_final_check_fails(log):
    with pytest.raises(flow.FlowError):
        flow.final_violations(DRC, log)


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "6_final.spef"))


# WHOLE SCRIPT ON A STAND-IN FLOW

def fake_flow(tmp_path, recipe):
    """A FLOW_HOME whose Makefile's finish runs recipe, with empty corner Liberty."""
    home = tmp_path / "orfs"
    lib = home / "platforms" / "ihp-sg13g2" / "lib"
    lib.mkdir(parents=True)
    for name in flow.CORNER_LIBS.values():
        (lib / name).write_text("")
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return home


def run_script(tmp_path, flow_home):
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return subprocess.run([sys.executable, str(RUN)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("recipe", ["exit 2", "true"])
def test_script_fails_without_figures(tmp_path, recipe):
    # make fails, or succeeds and leaves no 6_final files
    r = run_script(tmp_path, fake_flow(tmp_path, recipe))
    assert r.returncode != 0
    assert r.stdout == ""


def test_script_fails_without_flow_home(tmp_path):
    r = run_script(tmp_path, tmp_path / "nokit")
    assert r.returncode != 0
    assert r.stdout == ""
