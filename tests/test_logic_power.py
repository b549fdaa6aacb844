# -----------------------------------------------------------------------------
# test_logic_power.py    workload and power report of the logic
# -----------------------------------------------------------------------------

import json

import pytest

from benches import logic_power
from benches.logic_power import PowerError, compare_responses, parse_power, workload


def report(sequential=7.5e-4, combinational=1.5e-4, clock=7.0e-4):
    groups = {"Sequential": sequential, "Combinational": combinational, "Clock": clock,
              "Macro": 0.0, "Pad": 0.0}
    text = {name: {"internal": total * 0.6, "switching": total * 0.4, "leakage": 0.0,
                   "total": total} for name, total in groups.items()}
    total = sum(groups.values())
    text["Total"] = {"internal": total * 0.6, "switching": total * 0.4, "leakage": 0.0,
                     "total": total}
    return json.dumps(text)


def test_groups_come_out_in_milliwatts_under_their_own_names():
    power = parse_power(report(sequential=7.5e-4, combinational=1.5e-4, clock=7.0e-4))
    assert power["registers"]["total"] == pytest.approx(0.75)
    assert power["combinational"]["total"] == pytest.approx(0.15)
    assert power["clock_tree"]["total"] == pytest.approx(0.70)
    assert power["total"]["total"] == pytest.approx(1.60)
    assert power["registers"]["switching"] == pytest.approx(0.30)

    swapped = parse_power(report(sequential=1.5e-4, combinational=7.5e-4, clock=7.0e-4))
    assert swapped["registers"]["total"] == pytest.approx(0.15)
    assert swapped["combinational"]["total"] == pytest.approx(0.75)


@pytest.mark.parametrize("text", [
    "",
    "Group Internal Switching",
    "[]",
    json.dumps({"Sequential": {"total": 1e-3}}),
    report().replace('"Clock"', '"Clocks"'),
    report(clock=-7.0e-4),
    report().replace("0.00075", '"0.00075"'),
    report(sequential=0.0, combinational=0.0, clock=0.0),
])
def test_garbled_or_missing_report_fails(text):
    with pytest.raises(PowerError):
        parse_power(text)


def test_groups_that_miss_the_total_fail():
    text = json.loads(report())
    text["Total"]["total"] *= 2
    with pytest.raises(PowerError):
        parse_power(json.dumps(text))


def test_first_differing_edge_is_named():
    expected = ["0 0 0 0 0 0 0 0", "1 3 1 0 0 0 0 0", "1 7 1 0 1 0 0 0"]
    assert compare_responses(list(expected), expected) is None
    assert compare_responses(expected[:2] + ["1 7 1 0 0 0 0 0"], expected) == 2
    assert compare_responses(["9 0 0 0 0 0 0 0"] + expected[1:], expected) == 0
    with pytest.raises(PowerError):
        compare_responses(expected[:2], expected)


def test_workload_locks_and_tracks_in_its_window():
    lines, expected, window = workload(tracking_edges=40)
    assert len(lines) == len(expected) == window + 40
    assert lines[0].split()[0] == "0"
    assert all(line.split()[0] == "1" for line in lines[1:])
    assert all(response.split()[4] == "1" for response in expected[window:])
    assert expected[window - 1].split()[4] == "1"


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "RESULTS", tmp_path / "nothing")
    with pytest.raises(PowerError):
        logic_power.gate_simulation(tmp_path, ["0 0 0 0 0 0 0 0 0"], ["0 0 0 0 0 0 0 0"], 0)
