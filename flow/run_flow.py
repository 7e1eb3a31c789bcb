#!/usr/bin/env python3
# Row sequencer through the stock ORFS flow, with its routing violations and slack as figures

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sequencer.sdc"

TIMING = """\
{liberty}
read_verilog {results}/6_final.v
link_design sequencer
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3
"""


class FlowError(Exception):
    pass


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def read_number(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one match of {pattern!r} in {source}, found {len(found)}")
    return float(found[0])


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{key} missing from {source}")
    return int(metrics[key])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    run_dir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not run_dir:
        raise FlowError("usage: run_flow.py RUN_FOLDER (or set SIGNOFF_DIR)")
    run_dir = Path(run_dir).resolve()
    if run_dir == FLOW or FLOW in run_dir.parents:
        raise FlowError("the run folder must lie outside flow/")

    # Fresh work folder
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Make runs in the work folder, not in FLOW_HOME, because RCX writes its scratch files to the current folder.
    make = ["make", "--no-print-directory", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "CORNERS"]
    printed = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, capture_output=True, text=True)
    settings = dict(re.findall(r"^(\w+): ?(.*)$", printed.stdout, re.MULTILINE))
    if printed.returncode != 0 or any(name not in settings for name in names):
        raise FlowError(f"could not read the flow's settings: {printed.stderr.strip()}")
    corners = settings["CORNERS"].split()
    for corner in corners:
        key = f"{corner.upper()}_LIB_FILES"
        printed = subprocess.run(make + [f"print-{key}"], cwd=work, capture_output=True, text=True)
        found = re.search(rf"^{key}: ?(.*)$", printed.stdout, re.MULTILINE)
        if not found or not found.group(1).split():
            raise FlowError(f"{key} is not set")
        settings[key] = found.group(1)

    # Synthesis to final report, then the flow's KLayout DRC of the GDS
    start = time.monotonic()
    run(make + ["finish", "drc"], run_dir / "flow.log", work)
    # The flow stops here, short of LVS, because its own 'make lvs' fails as installed on this machine.
    print(f"flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    # Violations: detailed router DRC, antenna nets and KLayout DRC
    results = Path(settings["RESULTS_DIR"])
    route_metrics = Path(settings["LOG_DIR"]) / "5_2_route.json"
    if not route_metrics.is_file():
        raise FlowError(f"{route_metrics} is missing")
    metrics = json.loads(route_metrics.read_text())
    routing = metric(metrics, "detailedroute__route__drc_errors", route_metrics)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_metrics)
    drc_report = Path(settings["REPORTS_DIR"]) / "6_drc.lyrdb"
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    layout = len(ElementTree.parse(drc_report).getroot().findall("./items/item"))
    print(f"routing {routing}, antenna nets {antenna}, KLayout DRC {layout}", file=sys.stderr)

    # Slack, one corner a session
    setup, hold = [], []
    for corner in corners:
        liberty = "\n".join(f"read_liberty {path}" for path in settings[f"{corner.upper()}_LIB_FILES"].split())
        script = run_dir / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=liberty, results=results, sdc=SDC))
        log = run_dir / f"timing_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, run_dir)
        text = log.read_text()
        if re.search(r"^(Error|Warning)", text, re.MULTILINE):
            raise FlowError(f"OpenSTA reported an error or warning, see {log}")
        setup.append(read_number(r"^worst slack max (-?[\d.]+)$", text, log))
        hold.append(read_number(r"^worst slack min (-?[\d.]+)$", text, log))

    print(f"violations = {routing + antenna + layout}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
