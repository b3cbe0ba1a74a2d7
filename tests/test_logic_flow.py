import json
from pathlib import Path

import pytest

from flow.netlist import differences, parse
from flow.run_flow import BINARY, FlowError, carry_skew, figures, main, parse_timing, route_violations, skew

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
    slack, arrival, earliest = parse_timing((CASES / "logic_timing.txt").read_text())
    assert slack == {"slow": (1.0662, 0.3071), "fast": (1.6112, 0.1275)}
    result = figures(0, slack, arrival, earliest)
    assert result["setup_slack_ns"] == 1.0662
    assert result["hold_slack_ns"] == 0.1275
    # thermometer 0.80 to 0.86 ns against binary 0.35 to 0.38 ns at slow, 0.30 to 0.36 against 0.15 to 0.18 at fast
    assert result["skew_slow_ns"] == pytest.approx(0.51)
    assert result["skew_fast_ns"] == pytest.approx(0.21)
    # u4 latest 0.83 ns against the earliest binary select at 0.30 ns at slow, 0.33 against 0.10 at fast
    assert result["carry_late_slow_ns"] == pytest.approx(0.53)
    assert result["carry_late_fast_ns"] == pytest.approx(0.23)
    assert result["carry_early_slow_ns"] == pytest.approx(0.38 - 0.73)
    assert result["carry_skew_ns"] == pytest.approx(0.53)


def known_arrival():
    return parse_timing((CASES / "logic_timing.txt").read_text())[1]


def known_earliest():
    return parse_timing((CASES / "logic_timing.txt").read_text())[2]


def test_carry_skew_either_way_round():
    arrival, earliest = known_arrival(), known_earliest()
    assert carry_skew(arrival, earliest, "slow") == pytest.approx((0.53, -0.35))
    late_binary = {key: value + (1.0 if key[1] in BINARY else 0.0) for key, value in arrival.items()}
    early_binary = {key: value + (1.0 if key[1] in BINARY else 0.0) for key, value in earliest.items()}
    # binary selects now 1.30 to 1.38 ns against u4 at 0.73 to 0.83 ns
    assert carry_skew(late_binary, early_binary, "slow") == pytest.approx((0.83 - 1.30, 1.38 - 0.73))
    result = figures(0, {"slow": (1.0, 0.1), "fast": (1.0, 0.1)}, late_binary, early_binary)
    assert result["carry_skew_ns"] == pytest.approx(1.18 - 0.23)


def test_carry_skew_reads_only_leg_u4():
    arrival, earliest = known_arrival(), known_earliest()
    later_u3 = dict(arrival)
    later_u3[("slow", "sum_select[9]")] = 5.0
    assert carry_skew(later_u3, earliest, "slow") == pytest.approx((0.53, -0.35))
    later_u4 = dict(arrival)
    later_u4[("slow", "sum_select[10]")] = 5.0
    assert carry_skew(later_u4, earliest, "slow")[0] == pytest.approx(4.70)


def test_worst_slack_is_taken_in_either_order():
    arrival = known_arrival()
    earliest = known_earliest()
    assert figures(0, {"slow": (0.2, 0.5), "fast": (0.9, 0.1)}, arrival, earliest)["setup_slack_ns"] == 0.2
    assert figures(0, {"slow": (0.9, 0.1), "fast": (0.2, 0.5)}, arrival, earliest)["setup_slack_ns"] == 0.2
    assert figures(0, {"slow": (0.9, -0.1), "fast": (0.2, 0.5)}, arrival, earliest)["hold_slack_ns"] == -0.1
    assert figures(0, {"slow": (0.9, 0.3), "fast": (-0.2, 0.5)}, arrival, earliest)["setup_slack_ns"] == -0.2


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
    with pytest.raises(FlowError, match="no earliest arrival at fast for dump_select\\[10\\]"):
        parse_timing("\n".join(line for line in text.splitlines() if "earliest fast dump_select[10]" not in line))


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


def test_failed_flow_prints_no_figure(monkeypatch, tmp_path, capsys):
    # A routed netlist that differs from the committed one must leave no figure on standard output
    routed = tmp_path / "6_final.v"
    routed.write_text((CASES / "logic_small.v").read_text().replace(".B(d[0])", ".B(d[1])"))
    committed = tmp_path / "decoder_routed.v"
    committed.write_text((CASES / "logic_small.v").read_text())
    slack, arrival, earliest = parse_timing((CASES / "logic_timing.txt").read_text())
    monkeypatch.setattr("flow.run_flow.COMMITTED", committed)
    monkeypatch.setattr("flow.run_flow.ROOT", tmp_path)
    monkeypatch.setattr("flow.run_flow.run_flow", lambda work: (routed, figures(0, slack, arrival, earliest), slack))
    assert main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "differs" in captured.err

    routed.write_text(committed.read_text())
    assert main(["--work", str(tmp_path / "work")]) == 0
    assert "carry_skew_ns = 0.5300" in capsys.readouterr().out
