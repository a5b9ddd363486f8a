# ---------------------------------------------------------------------------
# test_flow.py   figures of the trim register's flow script
# ---------------------------------------------------------------------------

import pytest

from flow.run_flow import FlowError, figures, parse_count, parse_slacks

STA_LOG = """\
OpenROAD v2.0
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef, created 437 library cells
corner slow setup 0.2354 hold 0.3398
corner fast setup 2.7448 hold 0.2741
"""

ROUTE = {"detailedroute__route__drc_errors": 2,
         "detailedroute__antenna__violating__nets": 1}

FINAL = {"finish__design__instance__count__stdcell": 752,
         "finish__design__instance__area__stdcell": 8923.56,
         "finish__design__instance__count__class:tap_cell": 225,
         "finish__design__instance__area__class:tap_cell": 281.52,
         "finish__design__core__area": 17536.8,
         "finish__design__die__area": 20307.7,
         "finish__timing__drv__max_slew": 0,
         "finish__timing__drv__max_cap": 3,
         "finish__timing__drv__max_fanout": 0}


def test_slack_lines():
    slacks = parse_slacks(STA_LOG)
    assert slacks == {"slow": (0.2354, 0.3398), "fast": (2.7448, 0.2741)}


def test_worst_of_setup_and_hold_at_each_corner():
    values = figures(ROUTE, FINAL, 4, parse_slacks(STA_LOG))
    assert values["slack_slow_ns"] == pytest.approx(0.2354)
    assert values["slack_fast_ns"] == pytest.approx(0.2741)


def test_violations_add_route_antenna_limits_and_klayout():
    assert figures(ROUTE, FINAL, 4, parse_slacks(STA_LOG))["violations"] == 10


def test_tap_cells_are_taken_out():
    values = figures(ROUTE, FINAL, 0, parse_slacks(STA_LOG))
    assert values["cells"] == 527
    assert values["area_um2"] == pytest.approx(8642.04)


@pytest.mark.parametrize("text", [
    "corner slow setup 0.2 hold 0.3\n",
    "corner slow setup 0.2 hold 0.3\ncorner fast setup 1e+30 hold 0.2\n",
    "corner slow setup 0.2 hold 0.3\ncorner fast setup nan hold 0.2\n",
])
def test_missing_or_unconstrained_corner_fails(text):
    with pytest.raises(FlowError):
        parse_slacks(text)


def test_missing_metric_fails():
    route = {"detailedroute__route__drc_errors": 0}
    with pytest.raises(FlowError):
        figures(route, FINAL, 0, parse_slacks(STA_LOG))


def test_drc_count_must_be_a_number():
    assert parse_count("0\n", "count") == 0
    with pytest.raises(FlowError):
        parse_count("", "count")
