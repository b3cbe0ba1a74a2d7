import json
from pathlib import Path

import pytest

from flow.netlist import differences, parse
from flow.run_flow import BINARY, FlowError, figures, parse_timing, route_violations, skew

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_route_violations_are_counted():
    # two DRC violations and one antenna net
    assert route_violations(CASES / "logic_route_drc.rpt", CASES / "logic_route.json") == 3


def test_clean_route_is_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    assert route_violations(report, metrics) == 0


def test_route_report_against_the_router_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(FlowError, match="counted 5"):
        route_violations(CASES / "logic_route_drc.rpt", metrics)


def test_garbled_or_missing_route_reports_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Short at 60.1 70.2\n")
    with pytest.raises(FlowError, match="lists no violation"):
        route_violations(report, CASES / "logic_route.json")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    with pytest.raises(FlowError, match="antenna"):
        route_violations(CASES / "logic_route_drc.rpt", metrics)
    with pytest.raises(OSError):
        route_violations(tmp_path / "absent.rpt", CASES / "logic_route.json")


def test_timing_figures_from_a_known_report():
    slack, arrival = parse_timing((CASES / "logic_timing.txt").read_text())
    assert slack == {"slow": (1.0662, 0.3071), "fast": (1.6112, 0.1275)}
    result = figures(0, slack, arrival)
    assert result["setup_slack_ns"] == 1.0662
    assert result["hold_slack_ns"] == 0.1275
    # thermometer 0.80 to 0.86 ns against binary 0.35 to 0.38 ns at slow, 0.30 to 0.36 against 0.15 to 0.18 at fast
    assert result["skew_slow_ns"] == pytest.approx(0.51)
    assert result["skew_fast_ns"] == pytest.approx(0.21)


def known_arrival():
    return parse_timing((CASES / "logic_timing.txt").read_text())[1]


def test_worst_slack_is_taken_in_either_order():
    arrival = known_arrival()
    assert figures(0, {"slow": (0.2, 0.5), "fast": (0.9, 0.1)}, arrival)["setup_slack_ns"] == 0.2
    assert figures(0, {"slow": (0.9, 0.1), "fast": (0.2, 0.5)}, arrival)["setup_slack_ns"] == 0.2
    assert figures(0, {"slow": (0.9, -0.1), "fast": (0.2, 0.5)}, arrival)["hold_slack_ns"] == -0.1
    assert figures(0, {"slow": (0.9, 0.3), "fast": (-0.2, 0.5)}, arrival)["setup_slack_ns"] == -0.2


def test_skew_either_way_round():
    arrival = known_arrival()
    late_binary = {(corner, port): value + (1.0 if port in BINARY else 0.0) for (corner, port), value in arrival.items()}
    # binary now 1.35 to 1.38 ns at slow against thermometer 0.80 to 0.86
    assert skew(late_binary, "slow") == pytest.approx(0.58)
    assert skew(arrival, "slow") == pytest.approx(0.51)


def test_missing_or_garbled_timing_fails():
    text = (CASES / "logic_timing.txt").read_text()
    with pytest.raises(FlowError, match="fast"):
        parse_timing("\n".join(line for line in text.splitlines() if "slack fast" not in line))
    with pytest.raises(FlowError, match="sum_select\\[3\\]"):
        parse_timing("\n".join(line for line in text.splitlines() if "slow sum_select[3]" not in line))
    with pytest.raises(FlowError, match="can't read"):
        parse_timing(text.replace("slack slow setup 1.0662", "slack slow setup nan?"))


def test_netlist_changes_are_found():
    committed = parse((CASES / "logic_small.v").read_text())
    assert differences(committed, parse((CASES / "logic_small.v").read_text())) == []
    rewired = parse((CASES / "logic_small.v").read_text().replace(".B(d[0])", ".B(d[1])"))
    assert differences(committed, rewired) == ["_2_ (sg13g2_nor2_1) is connected differently on B"]
    resized = parse((CASES / "logic_small.v").read_text().replace("sg13g2_buf_1 output1", "sg13g2_buf_2 output1"))
    assert differences(committed, resized) == ["output1 was sg13g2_buf_1, is sg13g2_buf_2"]
    reordered = parse((CASES / "logic_small.v").read_text().replace("module small (en,\n    d,", "module small (d,\n    en,"))
    assert differences(committed, reordered) == ["the ports differ"]


def test_committed_netlist_is_the_decoder():
    netlist = parse((ROOT / "flow" / "decoder_routed.v").read_text())
    assert netlist.module == "decoder"
    assert sorted(netlist.order) == ["d", "dump_select", "en", "enable", "sum_select"]
    assert len(netlist.ports["dump_select"].bits()) == 14
