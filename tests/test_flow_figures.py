"""Tests of the flow figure parser on report snippets with known answers."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def text(name):
    return (CASES / name).read_text(encoding="utf-8")


# Slack

def test_slack_worst_of_each_kind_from_different_corners():
    setup, hold = flow_figures.read_slacks(text("sta_clean.log"), ["slow", "fast"])
    assert setup == pytest.approx(37.7828)
    assert hold == pytest.approx(0.1332)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_figures.read_slacks(text("sta_negative.log"), ["slow", "fast"])
    assert setup == pytest.approx(-0.31)
    assert hold == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["sta_clean.log", "sta_negative.log"])
def test_corner_order_does_not_matter(name):
    lines = text(name).splitlines()
    corners = [line for line in lines if line.startswith("corner ")]
    swapped = "\n".join(list(reversed(corners)) + [line for line in lines if not line.startswith("corner ")])
    assert flow_figures.read_slacks(swapped, ["slow", "fast"]) == flow_figures.read_slacks(text(name), ["slow", "fast"])


@pytest.mark.parametrize("name", ["sta_one_corner.log", "sta_garbled.log", "sta_unconstrained.log"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.read_slacks(text(name), ["slow", "fast"])


def test_corner_reported_twice_fails():
    doubled = text("sta_clean.log") + "corner fast setup_slack_ns 12.0 hold_slack_ns 0.5\n"
    with pytest.raises(flow_figures.ReportError):
        flow_figures.read_slacks(doubled, ["slow", "fast"])


def test_antenna_count():
    assert flow_figures.read_antenna_count(text("sta_negative.log")) == 1
    with pytest.raises(flow_figures.ReportError):
        flow_figures.read_antenna_count(text("sta_no_antenna.log"))


# Router and KLayout reports

def test_router_reports():
    assert flow_figures.count_router_violations(text("router_clean.rpt")) == 0
    assert flow_figures.count_router_violations(text("router_three.rpt")) == 3
    with pytest.raises(flow_figures.ReportError):
        flow_figures.count_router_violations(text("router_garbled.rpt"))


def test_klayout_density_rules_counted_apart():
    assert flow_figures.count_klayout_violations(text("klayout_two.lyrdb")) == (2, 2)
    assert flow_figures.count_klayout_violations(text("klayout_density_only.lyrdb")) == (0, 2)


def test_klayout_garbled_report_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.count_klayout_violations(text("klayout_garbled.lyrdb"))


# Whole command

def run(capsys, *args):
    code = flow_figures.main([str(CASES / arg) if not arg.startswith("--") else arg for arg in args])
    return code, capsys.readouterr().out.splitlines()


def test_command_prints_figures(capsys):
    code, lines = run(capsys, "--sta", "sta_negative.log", "--router", "router_three.rpt", "router_clean.rpt",
                      "--klayout", "klayout_two.lyrdb")
    assert code == 0
    assert "setup_slack_ns = -0.310" in lines
    assert "hold_slack_ns = -0.042" in lines
    assert "violations = 6" in lines


def test_command_fails_on_a_missing_report(capsys):
    code, lines = run(capsys, "--sta", "sta_clean.log", "--router", "no_such.rpt", "--klayout", "klayout_two.lyrdb")
    assert code == 1
    assert not any(line.startswith(("setup_slack_ns", "hold_slack_ns", "violations")) for line in lines)


def test_command_fails_on_a_garbled_report(capsys):
    code, lines = run(capsys, "--sta", "sta_garbled.log", "--router", "router_clean.rpt",
                      "--klayout", "klayout_two.lyrdb")
    assert code == 1
    assert lines == []
