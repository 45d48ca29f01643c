#!/usr/bin/env python3
"""seq through the stock OpenROAD flow: route violations, slack at the slow and fast corners, derate."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, limit):
    print(f"flow: {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=limit)
        except subprocess.TimeoutExpired:
            fail(f"time-out after {limit} s, see {log}")
    if done.returncode:
        fail(f"exit {done.returncode}, see {log}")
    return Path(log).read_text()


def slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
    if len(found) != 1:
        fail(f"no single worst {kind} slack in the timing report")
    return float(found[0])


def derate(sdc):
    early = re.findall(r"^set_timing_derate -early (\S+)$", sdc, re.M)
    late = re.findall(r"^set_timing_derate -late (\S+)$", sdc, re.M)
    if len(early) != 1 or len(late) != 1:
        fail("the routed SDC holds no single early and late derate")
    return min(1 - float(early[0]), float(late[0]) - 1) * 100


def main():
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, WORK_HOME=str(work), NEGPUMP_ROOT=str(ROOT))
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # synthesis to detailed route and fill; the flow's lvs target is not run (it fails as installed)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", "finish"],
        work / "flow.log", env, 1800)
    results = work / "results/sky130hd/seq/base"
    route = json.loads((work / "logs/sky130hd/seq/base/5_2_route.json").read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in route]
    if missing:
        fail(f"route report lacks {', '.join(missing)}")
    drc_report = work / "reports/sky130hd/seq/base/5_route_drc.rpt"
    if not drc_report.is_file():
        fail("no route DRC report")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(), re.M))
    violations = max(sum(int(route[key]) for key in keys), listed)

    # slack with one Liberty corner loaded at a time, the routed parasitics and the SDC's derate
    figures = {"route_violations": violations}
    for corner, lib in CORNERS.items():
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], work / f"sta_{corner}.log",
                   dict(env, FLOW_RESULTS=str(results), FLOW_LIB=str(lib)), 600)
        figures[f"setup_slack_{corner}_ns"] = slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = slack(text, "min")
    figures["derate_pct"] = derate((results / "6_final.sdc").read_text())
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
