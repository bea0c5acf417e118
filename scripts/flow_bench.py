"""Runs the stock OpenROAD flow on the sequencer and prints its violations, slack at each Liberty corner, period and derate."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NO_PATH_NS = 1e6


class FlowError(Exception):
    """A flow that failed, or a report or log that is missing or can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file; the flow did not get that far")
    return path.read_text(errors="replace")


def last_count(text, pattern, what, source):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: no line giving {what}")
    return int(counts[-1])


def route_violations(route_log, drc_report, source="route log"):
    """(routing DRC, antenna net) violations after detailed routing; the worse of the log and the DRC report."""
    drc_log = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "the routing violations", source)
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "the antenna violations", source)
    drc_listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(drc_log, drc_listed), antenna


def corner_slacks(text, source="corner report"):
    """({corner: worst of setup and hold slack}, unrouted nets) from the report of flow/corner_report.tcl."""
    slacks, unrouted = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["unrouted", "nets"] and len(words) == 3 and words[2].isdigit() and unrouted is None:
            unrouted = int(words[2])
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS or (words[0], words[1]) in slacks:
            raise FlowError(f"{source}: garbled line '{line.strip()}'")
        try:
            slack = float(words[2])
        except ValueError:
            raise FlowError(f"{source}: garbled line '{line.strip()}'") from None
        if not abs(slack) < NO_PATH_NS:
            raise FlowError(f"{source}: {words[0]} {words[1]} slack {words[2]} ns, so no path was timed")
        slacks[words[0], words[1]] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{source}: no slack for {', '.join(missing)}")
    if unrouted is None:
        raise FlowError(f"{source}: no count of unrouted nets")
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}, unrouted


def period_and_derate(sdc, source="final SDC"):
    """(clock period in ns, smallest early or late derate in percent over cells and nets) from the flow's SDC."""
    periods = re.findall(r"^\s*create_clock\b.*-period\s+(\S+)", sdc, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"{source}: {len(periods)} clocks with a period, where one is expected")
    try:
        period = float(periods[0])
    except ValueError:
        raise FlowError(f"{source}: garbled period '{periods[0]}'") from None

    factors = {}
    for line in re.findall(r"^\s*set_timing_derate\b.*$", sdc, re.MULTILINE):
        words = line.split()
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"{source}: garbled line '{line.strip()}'") from None
        sides = [side for side in ("early", "late") if f"-{side}" in words] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        for side in sides:
            for kind in kinds:
                factors[side, kind] = factor
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (side, kind) not in factors]
    if missing:
        raise FlowError(f"{source}: no derate for {', '.join(missing)}")
    derate = min((1 - factor if side == "early" else factor - 1) * 100 for (side, _), factor in factors.items())
    return period, derate


def figures(work):
    """Every figure of the bench from a finished flow under work (its WORK_HOME)."""
    work = Path(work)
    logs, reports, results = (work / folder / STAGE for folder in ("logs", "reports", "results"))
    drc, antenna = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                                    source=logs / "5_2_route.log")
    slacks, unrouted = corner_slacks(read(reports / "6_corner_slack.rpt"), source=reports / "6_corner_slack.rpt")
    period, derate = period_and_derate(read(results / "6_final.sdc"), source=results / "6_final.sdc")
    return [
        f"violations = {drc + antenna + unrouted}",
        f"slack_slow_ns = {slacks['slow']:.4f}",
        f"slack_fast_ns = {slacks['fast']:.4f}",
        f"period_ns = {period:g}",
        f"derate_pct = {derate:.4g}",
    ]


def run_flow(work, log):
    if not os.environ.get("FLOW_HOME") or not Path(os.environ["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    command = ["make", "-f", str(ROOT / "flow" / "Makefile"), f"WORK_HOME={Path(work).resolve()}"]
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise FlowError("make is not installed") from None
    if result.returncode != 0:
        tail = read(log).splitlines()[-5:]
        raise FlowError(f"the flow exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/flow_bench.py", description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build")),
                        help="run folder; the flow works in its subfolder flow")
    parser.add_argument("--reports-only", action="store_true", help="read a finished flow without running it")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if not args.reports_only:
            folder.mkdir(parents=True, exist_ok=True)
            run_flow(folder / "flow", folder / "flow.log")
        lines = figures(folder / "flow")
    except FlowError as error:
        parser.exit(1, f"Error: flow: {error}\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
