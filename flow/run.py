#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    self-test through Yosys and OpenROAD, then slack
# ----------------------------------------------------------------------------

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from acacia import flow_reports  # noqa: E402

WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/acacia_bist/base"
CORES = os.environ.get("FLOW_CORES", "2")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1

    # stale reports must never be read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        status = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, exit {status}")
    if status != 0:
        print((WORK / "make.log").read_text()[-3000:], file=sys.stderr)
        return 1

    reports = WORK / "reports" / DESIGN
    logs = WORK / "logs" / DESIGN
    try:
        slack = flow_reports.corner_slack((reports / "6_corner_slack.rpt").read_text())
        route_log = (logs / "5_2_route.log").read_text()
        drc = flow_reports.route_drc((reports / "5_route_drc.rpt").read_text(), route_log)
        antenna = flow_reports.antenna_violations(route_log)
    except (OSError, flow_reports.ReportError) as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    for check in flow_reports.CHECKS:
        for corner in flow_reports.CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[(check, corner)]:.4f}")
    print(f"route drc {drc}, antenna {antenna}")
    print(f"route_violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
