"""Flow bench: the frequency counter placed and routed by OpenROAD-flow-scripts, timed at the slow and fast corners."""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from benches import bench

FLOW = bench.ROOT / "flow"
RTL = bench.ROOT / "rtl" / "freq_counter.sv"
OUTPUTS = ["logs", "objects", "reports", "results"]


def output(folder, kind, name):
    return folder / kind / "ihp-sg13g2" / "freq_counter" / "base" / name


def make(folder, rtl, name, *targets):
    """Run the stock ORFS Makefile in FOLDER, so that every output stays out of FLOW_HOME and the repository."""
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    command = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}", f"VERILOG_FILES={rtl}", *targets]
    path = folder / f"{name}.log"
    with open(path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise bench.BenchError(f"{name} failed (exit {result.returncode}): see {path}")
    return path.read_text()


def drc_violations(folder):
    path = output(folder, "logs", "5_2_route.json")
    if not path.is_file():
        raise bench.BenchError(f"{path} is missing")
    metrics = json.loads(path.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise bench.BenchError(f"{path} has no {key}")
    return metrics[key]


def limiting_path(folder, side, corner):
    """Start and end of the worst path in the report that slack.tcl wrote."""
    path = output(folder, "reports", f"7_slack_{side}_{corner}.rpt")
    text = path.read_text() if path.is_file() else ""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    return f"{start.group(1)} to {end.group(1)}" if start and end else "no path reported"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="counter source (default rtl/freq_counter.sv)")
    rtl = parser.parse_args().rtl.resolve()
    if not rtl.is_file():
        raise bench.BenchError(f"{rtl} is missing")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or bench.ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # FRESH RUN
    # make judges steps by file dates alone, so a changed setting would leave stale results behind.
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # FLOW
    start = time.monotonic()
    make(folder, rtl, "finish", "finish")
    log = make(folder, rtl, "slack", "run", f"RUN_SCRIPT={FLOW / 'slack.tcl'}", "RUN_LOG_NAME_STEM=7_slack")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")

    # SLACK
    slacks = {(side, corner): float(value)
              for side, corner, value in re.findall(r"^slack (max|min) (\w+) (\S+)$", log, re.M)}
    corners = sorted({corner for _, corner in slacks})
    if corners != ["fast", "slow"] or len(slacks) != 4:
        raise bench.BenchError(f"slack.tcl reported {sorted(slacks)}, not setup and hold at slow and fast")
    for (side, corner), slack in sorted(slacks.items()):
        check = "setup" if side == "max" else "hold"
        print(f"{check} {corner}: {slack:.3f} ns, {limiting_path(folder, side, corner)}")

    bench.figure("worst_setup_slack_ns", min(slacks["max", corner] for corner in corners))
    bench.figure("worst_hold_slack_ns", min(slacks["min", corner] for corner in corners))
    bench.figure("drc_violations", drc_violations(folder))
    return 0


if __name__ == "__main__":
    sys.exit(bench.guard(main))
