# ------------------------------------------------------------------
# test_flow.py  layout report readers of the flow script
# ------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError

# Three violations cut from a detailed-route report of the controller
# with the router stopped after its second iteration.
DRC_THREE = CASES / "flow_drc_three.rpt"


def metrics(tmp_path, **values):
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(values))
    return path


# ---------------------------------------------------------------- route violations
def test_violations_counted_from_report(tmp_path):
    path = metrics(tmp_path, detailedroute__route__drc_errors=3)
    assert run_flow.route_violations(path, DRC_THREE) == 3


def test_clean_route_reads_zero(tmp_path):
    report = tmp_path / "clean.rpt"
    report.write_text("")
    path = metrics(tmp_path, detailedroute__route__drc_errors=0)
    assert run_flow.route_violations(path, report) == 0


@pytest.mark.parametrize("count", [0, 2, 6])
def test_report_and_metrics_must_agree(tmp_path, count):
    path = metrics(tmp_path, detailedroute__route__drc_errors=count)
    with pytest.raises(FlowError):
        run_flow.route_violations(path, DRC_THREE)


def test_missing_report_fails(tmp_path):
    path = metrics(tmp_path, detailedroute__route__drc_errors=0)
    with pytest.raises(FlowError):
        run_flow.route_violations(path, tmp_path / "absent.rpt")


def test_missing_metric_fails(tmp_path):
    path = metrics(tmp_path, detailedroute__route__drc_errors__iter0=3)
    with pytest.raises(FlowError):
        run_flow.route_violations(path, DRC_THREE)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.rpt"
    report.write_text(DRC_THREE.read_text() + "routing aborted at\n")
    path = metrics(tmp_path, detailedroute__route__drc_errors=3)
    with pytest.raises(FlowError):
        run_flow.route_violations(path, report)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(FlowError):
        run_flow.route_violations(path, DRC_THREE)


# ---------------------------------------------------------------- slack
LOG = """OpenROAD 26Q2
slack setup_ns 0.7024
slack hold_ns -0.0125
slack constrained 1
Startpoint: counter.count[5]
"""


def test_slack_read_in_ns():
    assert run_flow.corner_slack(LOG) == {"setup_ns": 0.7024, "hold_ns": -0.0125}


def test_missing_hold_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG.replace("slack hold_ns -0.0125\n", ""))


def test_unparsed_slack_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG.replace("-0.0125", "n/a"))


def test_slack_of_an_unconstrained_design_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG.replace("0.7024", "1e+21"))


def test_slack_printed_twice_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG + "slack setup_ns 0.5\n")


def test_unconstrained_endpoints_fail():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG.replace("slack constrained 1", "slack constrained 0"))


def test_missing_setup_check_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack(LOG.replace("slack constrained 1\n", ""))


def test_empty_log_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slack("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_either_order(order):
    values = {"slow": {"setup_ns": 0.70, "hold_ns": 0.064}, "fast": {"setup_ns": 0.89, "hold_ns": 0.020}}
    by_corner = {corner: values[corner] for corner in order}
    assert run_flow.worst_slack(by_corner, "setup_ns") == (0.70, "slow")
    assert run_flow.worst_slack(by_corner, "hold_ns") == (0.020, "fast")


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack({}, "setup_ns")


# ---------------------------------------------------------------- size
def test_size_read(tmp_path):
    path = metrics(tmp_path, finish__design__instance__count__stdcell=1823,
                   finish__design__instance__area__stdcell=217.067)
    assert run_flow.design_size(path) == (1823, 217.067)


def test_size_missing_fails(tmp_path):
    path = metrics(tmp_path, finish__design__instance__count__stdcell=1823)
    with pytest.raises(FlowError):
        run_flow.design_size(path)
