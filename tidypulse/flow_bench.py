"""tp_selftest through the stock OpenROAD flow on sky130hd: worst slacks and violations of the routed block."""

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from tidypulse.bench import ROOT, fail, figure

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "tp_selftest"
TOOLS = ("make", "yosys", "openroad", "klayout")
FOLDERS = ("logs", "objects", "reports", "results")


def work_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve() / "flow" if folder else ROOT / "build" / "flow"


def read(path):
    if not path.is_file():
        fail(f"the flow left no {path}")
    return path.read_text()


def number(text, pattern, path):
    """The last match of a pattern with one number in a report."""
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no line matching '{pattern}' in {path}")
    return float(found[-1])


def metric(metrics, key, path):
    if key not in metrics:
        fail(f"no {key} in {path}")
    return float(metrics[key])


def drc_deck(work):
    """Run-time copy of the platform's KLayout deck on one thread, to keep within the machine's share."""
    stock = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read(stock), flags=re.M)
    if count != 1:
        fail(f"no threads() line in {stock}")
    deck = work / f"{PLATFORM}.lydrc"
    deck.write_text(text)
    return deck


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # stale reports from an earlier run must never pass
    work.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2",
               f"KLAYOUT_DRC_FILE={drc_deck(work)}", "finish", "drc"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"the flow failed, see {work / 'flow.log'}")
    print(f"flow took {(time.monotonic() - start) / 60:.1f} minutes in {work}")


def main():
    work = work_dir()
    run_flow(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # slacks over both Liberty corners, after extraction
    path = logs / "6_report.json"
    metrics = json.loads(read(path))
    setup = metric(metrics, "finish__timing__setup__ws", path)
    hold = metric(metrics, "finish__timing__hold__ws", path)
    path = reports / "6_finish.rpt"
    reported = number(read(path), r"^worst slack max (\S+)$", path)
    if abs(reported - setup) > 0.01:
        fail(f"setup slack {setup} ns in the metrics, {reported} ns in {path}")

    # violations
    path = logs / "5_2_route.json"
    route = metric(json.loads(read(path)), "detailedroute__route__drc_errors", path)
    path = reports / "5_route_drc.rpt"
    route = max(route, len(re.findall(r"^\s*violation type", read(path), re.M)))
    path = logs / "5_2_route.log"
    antenna = number(read(path), r"ANT-0002\] Found (\d+) net violations", path)
    path = reports / "6_drc_count.rpt"
    klayout = number(read(path), r"^(\d+)$", path)

    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("violations", route + antenna + klayout)
    figure("route_drc", route)
    figure("antenna_nets", antenna)
    figure("klayout_drc", klayout)


if __name__ == "__main__":
    main()
