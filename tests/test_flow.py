from pathlib import Path

import pytest

from flow.run import FlowError, drc_items, figures, route_violations

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# detailed router
def test_route_last_count():
    assert route_violations(read("flow_route.log")) == 3


def test_route_clean():
    assert route_violations(read("flow_route_clean.log")) == 0


def test_route_cut_short():
    with pytest.raises(FlowError):
        route_violations(read("flow_route_cut.log"))


def test_route_no_count():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


# kit drc deck
def test_drc_items():
    assert drc_items(read("flow_drc_two.lyrdb")) == 2
    assert drc_items(read("flow_drc_clean.lyrdb")) == 0


def test_drc_cut_short():
    with pytest.raises(FlowError):
        drc_items(read("flow_drc_cut.lyrdb"))


def test_drc_no_items():
    with pytest.raises(FlowError):
        drc_items("<report-database><categories/></report-database>")


# timing, area and power
@pytest.mark.parametrize("name", ["flow_figures.rpt", "flow_figures_swapped.rpt"])
def test_figures(name):
    values = figures(read(name))
    assert values["setup_slack_slow_ns"] == pytest.approx(8.8146)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.5240)
    assert values["setup_slack_fast_ns"] == pytest.approx(9.6646)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.1545)
    assert values["cell_area_um2"] == pytest.approx(2230)
    assert values["idle_power_uw"] == pytest.approx(90.0)
    assert values["idle_current_ua"] == pytest.approx(50.0)


@pytest.mark.parametrize("name", ["flow_figures_garbled.rpt", "flow_figures_unbounded.rpt",
                                  "flow_figures_empty_group.rpt", "flow_figures_no_power.rpt",
                                  "flow_figures_unconstrained.rpt",
                                  "flow_figures_area_garbled.rpt"])
def test_figures_bad(name):
    with pytest.raises(FlowError):
        figures(read(name))


def test_figures_empty():
    with pytest.raises(FlowError):
        figures("")
