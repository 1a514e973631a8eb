#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "tap_decode.sdc")
DESIGN = "tap_decode"
PLATFORM = "ihp-sg13g2"
THREADS = 2
# the platform's own Liberty, the same files as CORNERS = slow fast in the flow
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# PARSING

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|\S+)"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}")
    return value


def drc_count(report):
    """Entries of a detailed-router DRC report (drt::check_drc -output_file); empty is clean."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"DRC report: unexpected line {line!r}")
    if report.strip() and count == 0:
        raise FlowError("DRC report has text but no violation entries")
    return count


def antenna_count(log):
    """Nets that break the antenna rule, from check_antennas' ANT-0002 line."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    if len(found) != 1:
        raise FlowError(f"antenna check: {len(found)} ANT-0002 lines, expected 1")
    if not found[0].isdigit():
        raise FlowError(f"antenna check: count {found[0]!r}")
    return int(found[0])


def final_violations(drc_report, check_log):
    if "final check done" not in check_log:
        raise FlowError("final check did not finish")
    return drc_count(drc_report) + antenna_count(check_log)


def corner_slack(log):
    """Worst of setup and hold slack (ns) from one OpenSTA run of sta_corner.tcl."""
    for line in log.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"OpenSTA: {line}")
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"OpenSTA: {len(found)} 'worst slack {kind}' lines, expected 1")
        slack[kind] = number(found[0], f"worst slack {kind}")
    unannotated = re.findall(r"^Found (\d+) unannotated drivers\.", log, re.M)
    if unannotated != ["0"]:
        raise FlowError(f"OpenSTA: SPEF annotation {unannotated or 'missing'}")
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if setup is None:
        raise FlowError("OpenSTA: check_setup marks missing")
    if setup.group(1).strip():
        raise FlowError(f"OpenSTA: check_setup: {setup.group(1).strip()}")
    return min(slack["max"], slack["min"])


# RUNNING

def run(cmd, log, cwd, env):
    with open(log, "w") as out:
        try:
            r = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError(f"{cmd[0]} not found on PATH")
    text = open(log, errors="replace").read()
    if r.returncode != 0:
        raise FlowError(f"{os.path.basename(cmd[0])} exit {r.returncode} (log {log}):\n{text[-3000:]}")
    return text


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    return open(path, errors="replace").read()


def flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = next((m for m in (os.path.join(flow_home, "Makefile"),
                                 os.path.join(flow_home, "flow", "Makefile")) if os.path.isfile(m)), None)
    if not flow_home or makefile is None:
        raise FlowError(f"no ORFS Makefile under FLOW_HOME={flow_home!r}")
    lib_dir = os.path.join(os.path.dirname(makefile), "platforms", PLATFORM, "lib")
    for f in [CONFIG, SDC] + [os.path.join(lib_dir, lib) for lib in CORNER_LIBS.values()]:
        if not os.path.isfile(f):
            raise FlowError(f"missing {f}")

    # a fresh WORK_HOME so that make rebuilds every stage
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    env = dict(os.environ)
    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb
    env["TMPDIR"] = "/tmp"
    run(["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
         f"NUM_CORES={THREADS}", "finish"], os.path.join(work, "make.log"), orfs, env)

    results = os.path.join(orfs, "results", PLATFORM, DESIGN, "base")
    final = {k: os.path.join(results, f"6_final.{k}") for k in ("odb", "v", "spef")}
    for f in final.values():
        if not os.path.isfile(f):
            raise FlowError(f"flow left no {f}")

    # FINAL LAYOUT: routing DRC and antennas
    env.update(FINAL_ODB=final["odb"], DRC_REPORT=os.path.join(work, "final_drc.rpt"),
               ANTENNA_REPORT=os.path.join(work, "final_antennas.rpt"))
    log = run(["openroad", "-no_init", "-threads", str(THREADS), "-exit",
               os.path.join(FLOW, "final_check.tcl")], os.path.join(work, "final_check.log"), work, env)
    violations = final_violations(read(env["DRC_REPORT"]), log)

    # TIMING: one corner loaded at a time
    slack = {}
    for corner, lib in CORNER_LIBS.items():
        env.update(CORNER_LIB=os.path.join(lib_dir, lib), FINAL_NETLIST=final["v"],
                   FINAL_SPEF=final["spef"], SDC=SDC)
        log = run(["sta", "-no_init", "-exit", os.path.join(FLOW, "sta_corner.tcl")],
                  os.path.join(work, f"sta_{corner}.log"), work, env)
        slack[corner] = corner_slack(log)
    return violations, slack


def main():
    work = os.environ.get("SIGNOFF_DIR")
    temp = None
    if not work:
        temp = tempfile.TemporaryDirectory(prefix="tap_decode_flow_")
        work = temp.name
    try:
        violations, slack = flow(os.path.abspath(work))
    except FlowError as e:
        sys.exit(f"flow/run.py: {e}")
    finally:
        if temp:
            temp.cleanup()
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
