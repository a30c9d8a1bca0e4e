import importlib.util
import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
RUN = Path(__file__).parent.parent / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", RUN)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def logs(tmp_path, report=None, route=None):
    """A log folder with the flow's two metric reports, each optionally edited."""
    for case, name, edit in (("flow_6_report.json", "6_report.json", report),
                             ("flow_5_2_route.json", "5_2_route.json", route)):
        data = json.loads((CASES / case).read_text())
        if edit is not None:
            edit(data)
        (tmp_path / name).write_text(json.dumps(data))
    return tmp_path


def test_known_figures(tmp_path):
    figures = flow_run.read_figures(logs(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(46.8942)
    assert figures["hold_slack_ns"] == pytest.approx(0.0929582)
    assert figures["route_violations"] == 0


def test_setup_and_hold_are_not_swapped(tmp_path):
    def edit(data):
        data["finish__timing__setup__ws"] = -1.5
        data["finish__timing__hold__ws"] = 0.25
    figures = flow_run.read_figures(logs(tmp_path, report=edit))
    assert figures["setup_slack_ns"] == -1.5
    assert figures["hold_slack_ns"] == 0.25


def test_route_violations_are_read(tmp_path):
    def edit(data):
        data["detailedroute__route__drc_errors"] = 7
    assert flow_run.read_figures(logs(tmp_path, route=edit))["route_violations"] == 7


@pytest.mark.parametrize("report", ["6_report.json", "5_2_route.json"])
def test_missing_report_fails(tmp_path, report):
    (logs(tmp_path) / report).unlink()
    with pytest.raises(ValueError):
        flow_run.read_figures(tmp_path)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(tmp_path, key):
    with pytest.raises(ValueError):
        flow_run.read_figures(logs(tmp_path, report=lambda data: data.pop(key)))


def test_missing_violation_count_fails(tmp_path):
    with pytest.raises(ValueError):
        flow_run.read_figures(logs(tmp_path, route=lambda data: data.pop("detailedroute__route__drc_errors")))


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_unreadable_slack_fails(tmp_path, value):
    def edit(data):
        data["finish__timing__hold__ws"] = value
    with pytest.raises(ValueError):
        flow_run.read_figures(logs(tmp_path, report=edit))


def test_fractional_violation_count_fails(tmp_path):
    def edit(data):
        data["detailedroute__route__drc_errors"] = 2.5
    with pytest.raises(ValueError):
        flow_run.read_figures(logs(tmp_path, route=edit))


def test_truncated_report_fails(tmp_path):
    logs(tmp_path)
    text = (tmp_path / "6_report.json").read_text()
    (tmp_path / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        flow_run.read_figures(tmp_path)


def test_report_that_is_no_table_fails(tmp_path):
    logs(tmp_path)
    (tmp_path / "5_2_route.json").write_text("[0]")
    with pytest.raises(ValueError):
        flow_run.read_figures(tmp_path)
