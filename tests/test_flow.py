import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402
from run import FlowError  # noqa: E402

FINAL_LOG = """\
read_db results/6_final.odb
unrouted 0
slack setup slow 1.4801564837193004
slack hold slow 0.2771221108804191
slack setup fast 9.280477093933419
slack hold fast 0.08957321249369532
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net_a net_b
    bbox = ( 10.2, 20.16 ) - ( 10.4, 20.37 ) on Layer Metal2
  violation type: Metal2.MinArea
    srcs: net_c
    bbox = ( 31.0, 4.62 ) - ( 31.2, 4.9 ) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

METRICS = """\
{
  "finish__design__instance__count": 44009,
  "finish__design__instance__count__stdcell": 6936,
  "finish__design__instance__area__stdcell": 94140.1,
  "finish__design__instance__count": 6936
}
"""


# KNOWN ANSWERS

def test_final_log_gives_every_slack():
    slacks = run.parse_slacks(FINAL_LOG)
    assert slacks[("setup", "slow")] == pytest.approx(1.48016, abs=1e-5)
    assert slacks[("hold", "fast")] == pytest.approx(0.08957, abs=1e-5)
    assert run.worst_slack(slacks, "setup") == pytest.approx(1.48016, abs=1e-5)
    assert run.worst_slack(slacks, "hold") == pytest.approx(0.08957, abs=1e-5)


def test_violations_are_counted():
    assert run.count_route_drc(DRC_REPORT) == 2
    assert run.count_route_drc("") == 0
    assert run.count_antenna(ROUTE_LOG) == 1  # the check after the last repair
    assert run.count_unrouted(FINAL_LOG) == 0
    assert run.count_unrouted("unrouted net n1\nunrouted 1\n") == 1


def test_metrics_give_cells_and_area():
    assert run.parse_metrics(METRICS) == (6936, pytest.approx(94140.1))


# WORST CORNER

@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast", [(-0.4, 0.3), (0.3, -0.4), (2.5, 0.7), (0.7, 2.5)])
def test_worst_corner_is_picked_in_either_order(check, slow, fast):
    other = "hold" if check == "setup" else "setup"
    text = (f"slack {check} slow {slow}\nslack {check} fast {fast}\n"
            f"slack {other} slow 5.0\nslack {other} fast 6.0\n")
    assert run.worst_slack(run.parse_slacks(text), check) == min(slow, fast)


# BROKEN REPORTS

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run.read_report(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("text", [
    "",
    FINAL_LOG.replace("slack hold fast 0.08957321249369532\n", ""),
    FINAL_LOG.replace("0.2771221108804191", "nan"),
    FINAL_LOG.replace("0.2771221108804191", "INF"),
    FINAL_LOG.replace("0.2771221108804191", "1e+30"),
    FINAL_LOG.replace("slack setup fast", "slack setup typical"),
    FINAL_LOG.replace("9.280477093933419", "9.28 ns"),
])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        run.parse_slacks(text)


@pytest.mark.parametrize("parser, text", [
    (run.count_route_drc, "Short on Metal2 near (10.2, 20.16)\n"),
    (run.count_antenna, "[INFO GRT-0012] Found 0 antenna violations.\n"),
    (run.count_unrouted, "slack setup slow 1.0\n"),
    (run.count_unrouted, "unrouted 0\nunrouted 0\n"),
    (run.parse_metrics, ""),
    (run.parse_metrics, METRICS.replace("__area__stdcell", "__area")),
    (run.parse_metrics, METRICS.replace("94140.1", '"94140.1"')),
])
def test_garbled_report_fails(parser, text):
    with pytest.raises(FlowError):
        parser(text)
