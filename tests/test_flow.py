from pathlib import Path

import pytest

from ringstore import flowbench
from ringstore.flowbench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_route_violations_from_the_final_count():
    assert flowbench.route_violations(CASES / "route_clean.json") == 0
    assert flowbench.route_violations(CASES / "route_three.json") == 3


@pytest.mark.parametrize("name", ["route_no_total.json", "route_truncated.json", "route_absent.json"])
def test_route_report_missing_or_garbled_fails(name):
    with pytest.raises(FlowError):
        flowbench.route_violations(CASES / name)


def test_worst_slacks_known():
    assert flowbench.worst_slacks(read("sta_slow.log")) == (pytest.approx(0.4230), pytest.approx(0.2377))
    assert flowbench.worst_slacks(read("sta_fast.log")) == (pytest.approx(1.9050), pytest.approx(0.0717))


def test_negative_slack_keeps_its_sign_and_side():
    setup, hold = flowbench.worst_slacks(read("sta_negative.log"))
    assert setup == pytest.approx(-0.1234)
    assert hold == pytest.approx(0.0500)


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_truncated.log", "sta_infinite.log"])
def test_sta_session_with_warnings_or_garbled_slack_fails(name):
    with pytest.raises(FlowError):
        flowbench.worst_slacks(read(name))


def test_empty_sta_session_fails():
    with pytest.raises(FlowError):
        flowbench.worst_slacks("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    measured = {"slow": (0.4230, 0.2377), "fast": (1.9050, 0.0717)}
    slacks = {corner: measured[corner] for corner in order}
    assert flowbench.worst_of(slacks) == (0.4230, "slow", 0.0717, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_with_negative_slack(order):
    measured = {"slow": (0.30, -0.02), "fast": (-0.15, 0.10)}
    slacks = {corner: measured[corner] for corner in order}
    assert flowbench.worst_of(slacks) == (-0.15, "fast", -0.02, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flowbench.worst_of({})


def test_design_figures_known():
    figures = flowbench.design_figures(CASES / "report.json")
    assert figures == {"die_area_um2": pytest.approx(68748.8), "core_area_um2": pytest.approx(50527.4),
                       "std_cells": 1389}


def test_design_figures_without_a_key_fail():
    with pytest.raises(FlowError):
        flowbench.design_figures(CASES / "route_clean.json")


def test_bench_fails_without_reports(tmp_path, capsys):
    assert flowbench.main(["--no-flow", "--work", str(tmp_path)]) == 1
    assert "5_2_route.json" in capsys.readouterr().err
