import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"
SCRIPT = ROOT / "scripts" / "antenna_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import antenna_bench  # noqa: E402
from antenna_bench import AntennaError  # noqa: E402

TWO_RULES = (CASES / "two_rules.lyrdb").read_text()

# stands in for the kit's runner: writes the named case as its report and exits with the given code
FAKE_RUNNER = """import shutil, sys
from pathlib import Path
arguments = dict(argument[2:].split("=", 1) for argument in sys.argv[2:] if "=" in argument)
case, code = sys.argv[-1].split(":")
if case != "none":
    shutil.copy(case, Path(arguments["run_dir"]) / f"{Path(arguments['path']).stem}_{arguments['topcell']}_antenna.lyrdb")
sys.exit(int(code))
"""


# known reports

def test_items_of_two_rules():
    counts = antenna_bench.read_report(CASES / "two_rules.lyrdb", "block")
    assert counts == {"Ant.a": 0, "Ant.b_TopMetal1": 3, "Ant.b_TopMetal2": 2}
    assert sum(counts.values()) == 5


def test_clean_report():
    assert sum(antenna_bench.read_report(CASES / "clean.lyrdb", "block").values()) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_blocks_in_either_order(order):
    results = [("dda", {"Ant.a": 2}), ("idac", {"Ant.b_TopMetal1": 3, "Ant.b_TopMetal2": 4})][::order]
    lines = antenna_bench.summary(results)
    assert sorted(lines[:-1]) == ["errors_dda = 2", "errors_idac = 7"]
    assert lines[-1] == "errors = 9"


def test_drawn_blocks_leave_out_the_renderer():
    blocks = antenna_bench.drawn_blocks()
    assert "idac" in blocks and "dda" in blocks and "render" not in blocks


# missing, empty or garbled reports

@pytest.mark.parametrize("text", [
    "",
    TWO_RULES[:len(TWO_RULES) // 2],
    TWO_RULES.replace("'Ant.b_TopMetal2'", "'Ant.q'", 1),
    TWO_RULES.replace("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>", 1),
    TWO_RULES.replace("<top-cell>block</top-cell>", "<top-cell>other</top-cell>"),
    TWO_RULES[:TWO_RULES.index(" <items>")] + "</report-database>\n",
    TWO_RULES.replace("<name>Ant.", "<name>M1."),
    "<?xml version='1.0'?>\n<netlist/>\n",
])
def test_garbled_report_fails(tmp_path, text):
    report = tmp_path / "block.lyrdb"
    report.write_text(text)
    with pytest.raises(AntennaError):
        antenna_bench.read_report(report, "block")


def test_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError):
        antenna_bench.read_report(tmp_path / "none.lyrdb", "block")


# the runner's exit code against its report

@pytest.fixture
def runner(tmp_path, monkeypatch):
    deck = tmp_path / "kit" / antenna_bench.DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    fake = tmp_path / "runner.py"
    fake.write_text(FAKE_RUNNER)
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")

    def run(case, code):
        # the case and exit code ride in as the last argument, which the real runner never gets
        interpreter = tmp_path / "interpreter"
        interpreter.write_text(f"#!/bin/sh\nexec {sys.executable} {fake} \"$@\" {case}:{code}\n")
        interpreter.chmod(0o755)
        return antenna_bench.run_deck("block", gds, tmp_path / "run", str(interpreter))
    return run


def test_violations_exit_one(runner):
    assert sum(runner(CASES / "two_rules.lyrdb", 1).values()) == 5


def test_clean_exit_zero(runner):
    assert sum(runner(CASES / "clean.lyrdb", 0).values()) == 0


@pytest.mark.parametrize("case, code", [("clean.lyrdb", 1), ("two_rules.lyrdb", 0), ("two_rules.lyrdb", 2),
                                        ("none", 1), ("none", 0)])
def test_deck_and_report_disagree(runner, case, code):
    with pytest.raises(AntennaError):
        runner(CASES / case if case != "none" else case, code)


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    with pytest.raises(AntennaError):
        antenna_bench.run_deck("block", gds, tmp_path / "run", sys.executable)


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), "--layouts", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout
    assert "no layout" in result.stderr
