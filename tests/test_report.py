"""Signoff report figure tests"""

import json

import pytest

from ocf import report


def item(name, table, simulated):
    return {"name": f"DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/{name}", "status": "pass",
            "table_ps": table, "ngspice_ps": simulated}


def data(items, figures=None):
    return {"checks": {"arcs": {"items": items}}, "figures": figures or {}}


def test_worst_error_in_both_orders():
    small = item("delay/CLK-QN/rise", 101.0, [100.0])
    large = item("delay/CLK-QN/fall", 97.0, [100.0])
    for items in ([small, large], [large, small]):
        name, pct, ps, _ = report.worst_arc_errors(data(items))["delay"]
        assert name.endswith("fall") and pct == pytest.approx(-3.0) and ps == pytest.approx(-3.0)


def test_worst_of_a_range_and_kinds_apart():
    worst = report.worst_arc_errors(data([
        item("delay/CLK-QN/rise", 100.0, [99.0, 104.0]),
        item("slew/CLK-QN/rise", 20.0, [20.0]),
        {"name": "DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/capacitance/CLK", "status": "pass"},
    ]))
    assert worst["delay"][1] == pytest.approx(100 * (100 - 104) / 104)
    assert worst["slew"][1] == 0.0


def test_missing_or_garbled_sections_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no arcs items"):
        report.worst_arc_errors({"checks": {}})
    with pytest.raises(report.ReportError, match="no delay or slew"):
        report.worst_arc_errors(data([]))
    with pytest.raises(report.ReportError, match="no table_ps"):
        report.worst_arc_errors(data([{"name": "c/t/delay/CLK-QN/rise", "ngspice_ps": [1.0]}]))
    with pytest.raises(report.ReportError, match="zero or less"):
        report.worst_arc_errors(data([item("slew/CLK-QN/rise", 1.0, [0.0])]))
    with pytest.raises(report.ReportError, match="no figure"):
        report.figure(data([]), "kit_median_error_tt_0p70v_25c_plain_pct")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data([]))[:-3])
    with pytest.raises(report.ReportError, match="not valid JSON"):
        report.load(path)
    with pytest.raises(report.ReportError, match="no signoff report"):
        report.load(tmp_path / "nokit.json")


def test_worst_error_of_one_corner_leaves_the_others_out():
    here = item("delay/CLK-QN/rise", 101.0, [100.0])
    there = dict(item("delay/CLK-QN/fall", 90.0, [100.0]), name="DFFHQNx1_ASAP7_75t_R/ss_0p63v_m40c/delay/CLK-QN/fall")
    for items in ([here, there], [there, here]):
        assert report.worst_arc_errors(data(items), "tt_0p70v_25c")["delay"][1] == pytest.approx(1.0)
        assert report.worst_arc_errors(data(items), "ss_0p63v_m40c")["delay"][1] == pytest.approx(-10.0)
        assert report.worst_arc_errors(data(items))["delay"][1] == pytest.approx(-10.0)
    with pytest.raises(report.ReportError, match="at ff_0p77v_125c"):
        report.worst_arc_errors(data([here, there]), "ff_0p77v_125c")


def test_worst_error_by_arc_keeps_each_arc_apart_in_both_orders():
    clock = dict(item("delay/CLK-Q/rise", 102.0, [100.0]), name="DHLx1_ASAP7_75t_R/tt_0p70v_25c/delay/CLK-Q/rise")
    data_arc = dict(item("delay/D-Q/fall", 99.5, [100.0]), name="DHLx1_ASAP7_75t_R/tt_0p70v_25c/delay/D-Q/fall")
    gate = dict(item("slew/CLK-GCLK/rise", 96.0, [100.0]), name="ICGx2_ASAP7_75t_R/tt_0p70v_25c/slew/CLK-GCLK/rise")
    for items in ([clock, data_arc, gate], [gate, data_arc, clock]):
        worst = report.worst_arc_errors(data(items), by_arc=True)
        assert sorted(worst) == ["delay CLK-Q", "delay D-Q", "slew CLK-GCLK"]
        assert worst["delay D-Q"][1] == pytest.approx(-0.5) and worst["delay CLK-Q"][1] == pytest.approx(2.0)
        assert report.worst_arc_errors(data(items))["delay"][1] == pytest.approx(2.0)
