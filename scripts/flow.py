"""OpenROAD flow of the calibration search"""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path.cwd()
DESIGN = "cal_search"
PLATFORM = "ihp-sg13g2"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def parse_slack(text):
    """Setup and hold slack in ns from the output of flow/corner_slack.tcl."""
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one {kind}_slack line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind}_slack is not a number: {found[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{kind}_slack {found[0]} is not a constrained path's slack")
        slack[kind] = value
    return slack


def count_drc_report(text):
    """Violations listed in a detailed-route DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"violation type: \S", line):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"unread line in the DRC report: {line!r}")
    return count


def route_metrics(text):
    """DRC errors and antenna violations after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    figures = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        if key not in metrics:
            raise FlowError(f"route metrics lack {key}")
        figures[name] = int(metrics[key])
    return figures


def worst(values):
    """Least of the corners' slacks."""
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--picture", help="write a picture of the routed block to this PNG")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    if args.work:
        work = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build/flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow to the routed, filled block
    print(f"running the OpenROAD flow on {DESIGN} in {work}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         f"AMPCAL_ROOT={ROOT}", "NUM_CORES=2", "finish"], work / "make.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Count violations after detailed routing
    drc_report = reports / "5_route_drc.rpt"
    metrics_file = logs / "5_2_route.json"
    for needed in (drc_report, metrics_file, results / "6_final.odb", results / "6_final.spef", results / "6_final.sdc"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed.name}")
    listed = count_drc_report(drc_report.read_text())
    metrics = route_metrics(metrics_file.read_text())
    print(f"detailed route: {listed} violations in the DRC report, {metrics['drc']} in the metrics, "
          f"{metrics['antenna']} nets with antenna violations", flush=True)
    violations = max(listed, metrics["drc"]) + metrics["antenna"]

    # Time each corner alone on the final database and parasitics
    setup, hold = [], []
    for corner, liberty in CORNER_LIBERTY.items():
        print(f"timing the routed block at the {corner} corner", flush=True)
        environment = dict(os.environ,
                           FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(results / "6_final.sdc"),
                           FLOW_SPEF=str(results / "6_final.spef"),
                           FLOW_LIBERTY=str(pathlib.Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty))
        log = work / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow/corner_slack.tcl")], log, environment)
        slack = parse_slack(log.read_text())
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
        setup.append(slack["setup"])
        hold.append(slack["hold"])

    # Draw the routed block with the kit's layer colours
    if args.picture:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        environment = dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
        run(["klayout", "-zz", "-rd", f"gds={results / '6_final.gds'}", "-rd", f"png={args.picture}",
             "-r", str(ROOT / "layout/snapshot.py")], work / "picture.log", environment)
        print(f"picture of the routed block: {args.picture}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}")
        sys.exit(1)
