"""Sequencer testbench in Icarus and the reset test of its Yosys netlist; prints failures and reset_unknowns."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TESTBENCH = ROOT / "tb" / "sequencer_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "sequencer_reset_tb.sv"
NETLIST = ROOT / "build" / "sequencer.v"
NETLIST_SOURCES = (RTL, ROOT / "scripts" / "synth_sequencer.ys")
FAIL_LINES_SHOWN = 20


class BenchError(Exception):
    """A testbench that did not compile, did not run to its end, or left a log that can't be read."""


def read_count(text, name, source):
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"{source}: no '{name} = N' line, so the testbench did not reach its end")
    if len(lines) > 1:
        raise BenchError(f"{source}: {len(lines)} lines of {name}, where one is written")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"{source}: garbled line '{lines[0]}'")
    return int(match.group(1))


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    return path.read_text(errors="replace")


def parse_bench_log(path):
    """(failures, checks) from the log of tb/sequencer_tb.sv."""
    text = read_log(path)
    checks = read_count(text, "checks", path)
    failures = read_count(text, "failures", path)
    shown = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if checks == 0:
        raise BenchError(f"{path}: the testbench made no checks")
    if failures > checks or shown != min(failures, FAIL_LINES_SHOWN):
        raise BenchError(f"{path}: {failures} failures of {checks} checks with {shown} FAIL lines do not agree")
    return failures, checks


def parse_reset_log(path):
    """(unknown output bits, checks) from the log of tb/sequencer_reset_tb.sv."""
    text = read_log(path)
    checks = read_count(text, "reset_checks", path)
    unknowns = read_count(text, "reset_unknowns", path)
    if checks == 0:
        raise BenchError(f"{path}: the reset test made no checks")
    if unknowns > 17 * checks:
        raise BenchError(f"{path}: {unknowns} unknown bits in {checks} checks of 17 outputs")
    return unknowns, checks


def run(command, folder, log):
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    log = Path(folder) / log
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the sg13g2 cell models can't be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model}: no such cell model")
    return models


def check_netlist(netlist):
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist; run make build/sequencer.v")
    if netlist == NETLIST:
        for source in NETLIST_SOURCES:
            if source.stat().st_mtime > netlist.stat().st_mtime:
                raise BenchError(f"{netlist} is older than {source.relative_to(ROOT)}; run make build/sequencer.v")


def logic_bench(folder, netlist=NETLIST):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # rtl against the reference model
    run(["iverilog", "-g2012", "-o", "sequencer_tb.vvp", TESTBENCH, RTL], folder, "sequencer_tb.compile.log")
    bench_log = run(["vvp", "-n", "sequencer_tb.vvp"], folder, "sequencer_tb.log")
    failures, _ = parse_bench_log(bench_log)

    # netlist from unknown inputs through reset
    check_netlist(Path(netlist))
    run(["iverilog", "-g2012", "-o", "sequencer_reset_tb.vvp", RESET_TESTBENCH, netlist, *cell_models()],
        folder, "sequencer_reset_tb.compile.log")
    reset_log = run(["vvp", "-n", "sequencer_reset_tb.vvp"], folder, "sequencer_reset_tb.log")
    unknowns, _ = parse_reset_log(reset_log)

    return [f"failures = {failures}", f"reset_unknowns = {unknowns}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/logic_bench.py", description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="Yosys netlist of the sequencer")
    args = parser.parse_args(argv)
    try:
        lines = logic_bench(args.folder, args.netlist.resolve())
    except BenchError as error:
        parser.exit(1, f"Error: logic: {error}\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
