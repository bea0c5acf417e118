import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_bench.py"
STAGE = pathlib.Path("ihp-sg13g2") / "sequencer" / "base"

sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

SLACKS = (CASES / "flow" / "reports" / STAGE / "6_corner_slack.rpt").read_text()
SDC = (CASES / "flow" / "results" / STAGE / "6_final.sdc").read_text()


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# known reports

def test_known_reports(tmp_path):
    shutil.copytree(CASES / "flow", tmp_path / "flow")
    result = run(tmp_path, "--reports-only")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 4",
        "slack_slow_ns = 0.2806",
        "slack_fast_ns = 0.1090",
        "period_ns = 20",
        "derate_pct = 5",
    ]


def test_last_routing_and_antenna_counts():
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO ANT-0002] Found 2 net violations.\n" \
          "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow_bench.route_violations(log, "") == (0, 0)
    assert flow_bench.route_violations(log, "violation type: Short\n") == (1, 0)


# the worst slack of a corner, in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_either_order(order):
    text = "slow setup -0.5000\nslow hold 0.3000\nfast setup 9.0000\nfast hold 0.1000\nunrouted nets 0\n"
    lines = text.splitlines()[::order]
    slacks, unrouted = flow_bench.corner_slacks("\n".join(lines))
    assert slacks == {"slow": -0.5, "fast": 0.1}
    assert unrouted == 0


def test_derate_is_the_smaller_side():
    text = SDC.replace("-early 0.9500", "-early 0.9700")
    assert flow_bench.period_and_derate(text) == pytest.approx((20.0, 3.0))
    text = SDC.replace("-late 1.0500", "-late 1.0300")
    assert flow_bench.period_and_derate(text) == pytest.approx((20.0, 3.0))


# garbled or missing reports

@pytest.mark.parametrize("old, new", [
    ("fast hold 0.1090", "fast hold [ERROR STA-0562]"),
    ("fast hold 0.1090\n", ""),
    ("slow setup 8.1426", "slow setup 1e+30"),
    ("unrouted nets 1\n", ""),
    ("slow hold", "typical hold"),
])
def test_garbled_slack_report_fails(old, new):
    assert old in SLACKS
    with pytest.raises(FlowError):
        flow_bench.corner_slacks(SLACKS.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("create_clock -name clk -period 20.0000", "create_clock -name clk"),
    ("-period 20.0000", "-period twenty"),
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early -cell_delay 0.9500"),
])
def test_garbled_sdc_fails(old, new):
    assert old in SDC
    with pytest.raises(FlowError):
        flow_bench.period_and_derate(SDC.replace(old, new))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="routing violations"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


@pytest.mark.parametrize("missing", ["logs", "reports", "results"])
def test_missing_report_exits_nonzero(tmp_path, missing):
    shutil.copytree(CASES / "flow", tmp_path / "flow")
    shutil.rmtree(tmp_path / "flow" / missing)
    result = run(tmp_path, "--reports-only")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""
