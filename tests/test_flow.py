# -----------------------------------------------------------------------------
# test_flow.py    report parsing of the flow bench
# -----------------------------------------------------------------------------

import json

import pytest

from benches.flow import (FlowError, count_drc_report, parse_figures, parse_route_metrics, read,
                          route_violations, worst_slack)

FIGURES = """setup_slack_ns slow 0.4210
hold_slack_ns slow 0.3120
power_mw slow 0.8800
setup_slack_ns fast 4.1000
hold_slack_ns fast 0.1050
power_mw fast 2.2500
cells 1123
area_um2 11652.4
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_0623_ net:_0750_
\tbbox = (87.9450, 41.8750) - (88.2350, 41.9500) on Layer met1
violation type: Metal Spacing
\tsrcs: net:VDD net:judge
\tbbox = (164.0700, 21.9250) - (164.3700, 21.9500) on Layer met3
"""


def metrics(count):
    return json.dumps({"detailedroute__route__wirelength": 36547, "detailedroute__route__drc_errors": count})


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    figures = parse_figures(FIGURES)
    assert figures["setup_slack_ns"] == {"slow": 0.421, "fast": 4.1}
    assert figures["hold_slack_ns"] == {"slow": 0.312, "fast": 0.105}
    assert figures["power_mw"] == {"slow": 0.88, "fast": 2.25}
    assert figures["cells"] == 1123
    assert figures["area_um2"] == pytest.approx(11652.4)


def test_negative_slack_keeps_its_sign():
    figures = parse_figures(FIGURES.replace("setup_slack_ns slow 0.4210", "setup_slack_ns slow -0.4210"))
    assert worst_slack(figures["setup_slack_ns"]) == -0.421


@pytest.mark.parametrize("slow, fast, worst", [(0.42, 4.1, 0.42), (4.1, 0.42, 0.42),
                                               (-0.2, 0.3, -0.2), (0.3, -0.2, -0.2)])
def test_worst_of_two_corners_either_order(slow, fast, worst):
    assert worst_slack({"slow": slow, "fast": fast}) == worst


def test_worst_slack_needs_both_corners():
    with pytest.raises(FlowError):
        worst_slack({"slow": 0.5})


@pytest.mark.parametrize("text", [
    "",
    FIGURES.replace("hold_slack_ns fast 0.1050\n", ""),
    FIGURES.replace("cells 1123\n", ""),
    FIGURES.replace("0.3120", "n/a"),
    FIGURES.replace("0.3120", "nan"),
    FIGURES.replace("4.1000", "1e+30"),
    FIGURES.replace("hold_slack_ns fast", "hold_slack_ns typical"),
    FIGURES + "setup_slack_ns typical 0.5000\n",
    FIGURES + "setup_slack_ns slow 0.5000\n",
    FIGURES + "cells 1123\n",
    FIGURES.replace("cells 1123", "cells 11.5"),
    FIGURES + "Error: report failed\n",
])
def test_figures_missing_or_garbled_raise(text):
    with pytest.raises(FlowError):
        parse_figures(text)


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

def test_drc_report_counts_violations():
    assert count_drc_report(DRC_REPORT) == 2
    assert count_drc_report("") == 0


def test_drc_report_garbled_raises():
    with pytest.raises(FlowError):
        count_drc_report("Segmentation fault\n" + DRC_REPORT)


def test_route_metrics_known_answer():
    assert parse_route_metrics(metrics(0)) == 0
    assert parse_route_metrics(metrics(7)) == 7


@pytest.mark.parametrize("text", ["", "{", "[]", json.dumps({"detailedroute__route__wirelength": 1}),
                                  metrics(-1), metrics(1.5), metrics("0"), metrics(None)])
def test_route_metrics_missing_or_garbled_raise(text):
    with pytest.raises(FlowError):
        parse_route_metrics(text)


def test_route_violations_agree():
    assert route_violations(DRC_REPORT, metrics(2)) == 2
    assert route_violations("", metrics(0)) == 0


def test_route_violations_disagree_raise():
    with pytest.raises(FlowError):
        route_violations(DRC_REPORT, metrics(0))
    with pytest.raises(FlowError):
        route_violations("", metrics(3))


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        read(tmp_path / "5_route_drc.rpt")
