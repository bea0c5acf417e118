import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# known logs

def test_bench_log_counts():
    assert logic_bench.parse_bench_log(CASES / "logic_bench.log") == (3, 65580)


def test_reset_log_counts():
    assert logic_bench.parse_reset_log(CASES / "logic_reset.log") == (45, 22)


# garbled or missing logs

@pytest.mark.parametrize("old, new", [
    ("failures = 3", "failures = 3x"),
    ("failures = 3\n", ""),
    ("checks = 65580", "checks = 0"),
    ("failures = 3", "failures = 2"),
    ("failures = 3", "failures = 3\nfailures = 0"),
])
def test_garbled_bench_log_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        logic_bench.parse_bench_log(variant(tmp_path, "logic_bench.log", old, new))


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 45", "reset_unknowns = -1"),
    ("reset_unknowns = 45\n", ""),
    ("reset_checks = 22", "reset_checks = 2"),
])
def test_garbled_reset_log_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        logic_bench.parse_reset_log(variant(tmp_path, "logic_reset.log", old, new))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no such log"):
        logic_bench.parse_bench_log(tmp_path / "sequencer_tb.log")


# a netlist that does not compile prints no figure

def test_broken_netlist_exits_nonzero(tmp_path):
    netlist = tmp_path / "sequencer.v"
    netlist.write_text("module sequencer(clk;\nendmodule\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert result.stdout == ""
