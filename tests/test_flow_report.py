from pathlib import Path

import pytest

from measure import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reordered(text):
    blocks = text.split("Startpoint:")
    return "Startpoint:".join([blocks[0], *reversed(blocks[1:])])


# Router DRC

def test_drc_entries_are_counted():
    assert flow_report.drc_entries(case("drc_three.rpt")) == 3
    assert flow_report.drc_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_clean_route_needs_the_log_to_agree():
    assert flow_report.drc_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case("drc_clean.rpt"), case("route_three.log"))
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case("drc_three.rpt"), case("route_clean.log"))


def test_router_log_gives_its_last_count():
    assert flow_report.router_violations(case("route_three.log")) == 3
    with pytest.raises(flow_report.ReportError):
        flow_report.router_violations(case("route_unfinished.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_entries(case("drc_garbled.rpt"))
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_entries("Routing finished\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_entries(case("drc_three.rpt").rsplit("\n", 2)[0])


# Unrouted nets

def test_unrouted_nets():
    assert flow_report.unrouted_nets(case("routing_clean.rpt")) == 0
    assert flow_report.unrouted_nets(case("routing_two.rpt")) == 2


def test_bad_routing_report_fails():
    for name in ("routing_no_summary.rpt", "routing_short.rpt"):
        with pytest.raises(flow_report.ReportError):
            flow_report.unrouted_nets(case(name))
    with pytest.raises(flow_report.ReportError):
        flow_report.unrouted_nets("unrouted nets = 0 of 0\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.unrouted_nets("")


# Slack

def test_paths_carry_their_checks():
    found = flow_report.paths(case("max_three.rpt"))
    assert [path.check for path in found] == ["recovery", "setup", "output"]
    assert [path.endpoint for path in found] == ["count[5]$_DFFE_PN0P_", "en_meta$_DFF_PN0_", "wide"]
    assert {path.delay for path in found} == {"max"}


@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_worst_setup_is_picked_in_either_order(order):
    found = flow_report.paths(order(case("max_three.rpt")))
    assert flow_report.worst_slack(found, "max", ("setup", "recovery")) == pytest.approx(3.8467, abs=1e-9)


@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_negative_hold_keeps_its_sign(order):
    found = flow_report.paths(order(case("min_violated.rpt")))
    assert flow_report.worst_slack(found, "min", ("hold", "removal")) == pytest.approx(-0.0123, abs=1e-9)


def test_missing_check_or_delay_type_fails():
    found = flow_report.paths(case("max_three.rpt"))
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(found, "max", ("setup", "recovery", "removal"))
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(found, "min")
    late = [path for path in found if path.check != "recovery"]
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(late, "max", ("setup", "recovery"))


def test_slack_against_its_verdict_fails():
    text = case("min_violated.rpt").replace("-0.0123   slack (VIOLATED)", " 0.0123   slack (VIOLATED)")
    with pytest.raises(flow_report.ReportError):
        flow_report.paths(text)


def test_empty_cut_or_garbled_timing_report_fails():
    text = case("max_three.rpt")
    for broken in ("", "No paths found.\n", text[:text.rindex("slack (MET)") - 20],
                   text.replace("3.8467   slack", "3.84x7   slack"),
                   text.replace("Path Type: max", "Path Type: maximum", 1),
                   text.replace("library setup time", "library setup", 1)):
        with pytest.raises(flow_report.ReportError):
            flow_report.paths(broken)


def test_time_unit():
    assert flow_report.time_unit_ns(" time 1ns\n capacitance 1pF\n") == 1.0
    assert flow_report.time_unit_ns(" time 1ps\n") == pytest.approx(1e-3)
    with pytest.raises(flow_report.ReportError):
        flow_report.time_unit_ns(" capacitance 1pF\n")


def test_check_setup_lines():
    assert flow_report.setup_problems("\n\n") == []
    assert flow_report.setup_problems("Warning: There is 1 unconstrained endpoint.\n  hold\n") == [
        "Warning: There is 1 unconstrained endpoint.", "hold"]
