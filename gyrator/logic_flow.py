# Counter flow bench

import argparse
import itertools
import json
import re
import sys
from pathlib import Path

from gyrator import script

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
UNTIMED_NS = 1e6
SOURCES = [ROOT / "rtl" / "fcount.sv", *sorted((ROOT / "flow").glob("*"))]

SLACK = re.compile(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)")
DERATE = re.compile(r"set_timing_derate((?:\s+-\w+)+)\s+(\d+(?:\.\d+)?)")
EDGES = {"-early", "-late"}
DELAY_TYPES = {"-cell_delay", "-net_delay"}
PATH_TYPES = {"-data", "-clock"}


class FlowError(ValueError):
    """The flow's reports are missing, stale or unreadable."""


def report(flow, name):
    path = flow / name
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make logic-flow")
    return path


def check_fresh(path, sources):
    """Fail on reports older than the RTL or the flow settings."""
    newer = [source.name for source in sources if source.stat().st_mtime > path.stat().st_mtime]
    if newer:
        raise FlowError(f"{path.name} is older than {', '.join(newer)}; run make logic-flow")


def read_slacks(path):
    """Worst setup and hold slack of each corner, from the flow's corner report."""
    slacks = {}
    for line in path.read_text().splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path.name}: cannot read line {line!r}")
        corner, check, value = match.groups()

        # Refuse the timer's infinite slack, which means that no path was timed
        if abs(float(value)) > UNTIMED_NS:
            raise FlowError(f"{path.name}: no {check} path timed at {corner}")
        slacks[corner, check] = float(value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    return slacks


def read_derate(path):
    """The smaller of the early and late derates on cell and net delays, in percent."""
    factors = {}
    for line in path.read_text().splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path.name}: cannot read line {line!r}")
        options = set(match.group(1).split())
        edges = options & EDGES
        if len(edges) != 1 or options - EDGES - DELAY_TYPES - PATH_TYPES - {"-cell_check"}:
            raise FlowError(f"{path.name}: cannot read line {line!r}")
        if "-cell_check" in options and not options & DELAY_TYPES:
            continue

        # A derate without a delay or path type covers them all
        for kind in options & DELAY_TYPES or DELAY_TYPES:
            for path_type in options & PATH_TYPES or PATH_TYPES:
                factors[next(iter(edges)), kind, path_type] = float(match.group(2))

    missing = [" ".join(key) for key in itertools.product(sorted(EDGES), sorted(DELAY_TYPES), sorted(PATH_TYPES))
               if key not in factors]
    if missing:
        raise FlowError(f"{path.name} sets no derate for {', '.join(missing)}")
    return min((1 - factor if edge == "-early" else factor - 1) * 100 for (edge, _, _), factor in factors.items())


def read_route_violations(path):
    """Violations left after the last pass of the detailed router."""
    try:
        metrics = json.loads(path.read_text())
        return int(metrics["detailedroute__route__drc_errors"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path.name}: no violation count ({error})")


def main(flow=FLOW, sources=SOURCES):
    corners = report(flow, "reports/6_corners.rpt")
    check_fresh(corners, sources)
    print(f"logic_flow: reading {corners}", file=sys.stderr)
    slacks = read_slacks(corners)
    for (corner, check), value in sorted(slacks.items()):
        print(f"logic_flow: {corner} {check} slack {value:.4f} ns", file=sys.stderr)

    derate = read_derate(report(flow, "reports/6_timing.sdc"))
    violations = read_route_violations(report(flow, "logs/5_2_route.json"))

    script.print_figures({
        "setup_slack_ns": f"{min(slacks[corner, 'setup'] for corner in CORNERS):.4f}",
        "hold_slack_ns": f"{min(slacks[corner, 'hold'] for corner in CORNERS):.4f}",
        "route_violations": violations,
        "derate_pct": f"{derate:.3g}",
    })
    return 0


def command(argv=None):
    parser = argparse.ArgumentParser(description="Print the counter flow's slack, derate and route figures")
    parser.add_argument("--flow", type=Path, default=FLOW, help="the flow's work folder")
    return main(parser.parse_args(argv).flow)


if __name__ == "__main__":
    script.run_main("logic_flow", command, (FlowError, OSError))
