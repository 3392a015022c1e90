"""Flow bench: the logic through the kit's stock OpenROAD flow"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

DESIGN = "puttick_logic"
# The flow takes no ngspice slot and runs at the lowest priority of the
# benches, so that in a whole sign-off it fills what the long ngspice chains
# leave. Its thread count stays fixed, because the router's result may
# depend on it.
CORES = 4

# The asap7 libraries and so the flow's reports count time in ps
PS_PER_NS = 1000.0


class FlowError(RuntimeError):
    pass


def log(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def folder(work, kind):
    return pathlib.Path(work) / kind / "asap7" / DESIGN / "base"


def metrics(path, names):
    """Named numbers of one stage's metrics file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing: the flow did not reach that stage")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    values = {}
    for name in names:
        if name not in table:
            raise FlowError(f"{path} has no {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def worst_corner(report, delay):
    """Corner of the first path in the final report's report_checks -path_delay DELAY section."""
    path = pathlib.Path(report)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    head = f"finish report_checks -path_delay {delay}\n"
    start = text.find(head)
    if start < 0:
        raise FlowError(f"{path} has no report_checks -path_delay {delay} section")
    end = text.find("\n=====", start + len(head))
    section = text[start:end if end >= 0 else len(text)]
    found = re.search(r"^Corner: (\w+)$", section, re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: the -path_delay {delay} section names no corner")
    return found.group(1)


def figures(work):
    """The bench's figures from a finished flow in WORK."""
    logs = folder(work, "logs")
    final = metrics(logs / "6_report.json", [
        "finish__timing__setup__ws", "finish__timing__hold__ws",
        "finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout", "finish__design__instance__count__stdcell"])
    route = metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    report = folder(work, "reports") / "6_finish.rpt"
    return {
        "setup_slack_ns": final["finish__timing__setup__ws"] / PS_PER_NS,
        "hold_slack_ns": final["finish__timing__hold__ws"] / PS_PER_NS,
        "route_violations": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "drv_violations": (final["finish__timing__drv__max_slew"] + final["finish__timing__drv__max_cap"]
                           + final["finish__timing__drv__max_fanout"]),
        "cells": final["finish__design__instance__count__stdcell"],
    }, {"setup": worst_corner(report, "max"), "hold": worst_corner(report, "min")}


def run_flow(work, cores):
    """The stock flow to its final report."""
    os.nice(spice.BACKGROUND)
    log(f"running the flow in {work} on {cores} threads")
    start = time.time()
    # Yosys's abc hangs with a long TMPDIR and no terminal
    environment = dict(os.environ, FLOW_CORES=str(cores), TMPDIR="/tmp")
    with open(pathlib.Path(work) / "flow.log", "w") as stream:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=stream, stderr=subprocess.STDOUT, env=environment)
    log(f"flow ended with exit code {result.returncode} after {time.time() - start:.0f} s")
    if result.returncode != 0:
        tail = (pathlib.Path(work) / "flow.log").read_text().splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--read-only", action="store_true", help="read a finished flow in --out")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not args.read_only:
            run_flow(work, args.cores)
        values, corners = figures(work)
    except FlowError as error:
        log(str(error))
        return 1
    log(f"worst setup at the {corners['setup']} corner, worst hold at the {corners['hold']} corner")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
