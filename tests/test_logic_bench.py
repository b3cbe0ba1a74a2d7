from pathlib import Path

import pytest

from benches import logic_bench
from benches.logic_bench import BenchError, combine, parse_summary, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_summary_is_read():
    text = "FAIL code 3\nchecks = 2052\nfailures = 4\nunknown_outputs = 0\nlogic_testbench.sv:111: $finish called\n"
    assert parse_summary(text) == {"checks": 2052, "failures": 4, "unknown_outputs": 0}


def test_summary_without_a_line_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        parse_summary("checks = 2052\nfailures = 0\n")


def test_garbled_or_repeated_summary_fails():
    with pytest.raises(BenchError):
        parse_summary("checks = 2052\nfailures = x\nunknown_outputs = 0\n")
    with pytest.raises(BenchError):
        parse_summary("checks = 2052\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n")


def test_views_are_summed_in_either_order():
    rtl = {"checks": 2052, "failures": 3, "unknown_outputs": 0}
    routed = {"checks": 2052, "failures": 0, "unknown_outputs": 5}
    assert combine({"rtl": rtl, "routed": routed}) == {"failures": 3, "unknown_outputs": 5}
    assert combine({"routed": routed, "rtl": rtl}) == {"failures": 3, "unknown_outputs": 5}


def test_a_short_run_fails():
    with pytest.raises(BenchError, match="2051"):
        combine({"rtl": {"checks": 2052, "failures": 0, "unknown_outputs": 0},
                  "routed": {"checks": 2051, "failures": 0, "unknown_outputs": 0}})


def test_rtl_passes(tmp_path):
    figures = parse_summary(simulate("rtl", [logic_bench.TESTBENCH, logic_bench.RTL], tmp_path))
    assert figures == {"checks": 2052, "failures": 0, "unknown_outputs": 0}


def test_ungated_leg_is_caught(tmp_path):
    # b0's DUMP select ignores EN: wrong with EN low at the 512 odd codes, high at the partly
    # unknown code, unknown while D is X or Z
    figures = parse_summary(simulate("rtl", [logic_bench.TESTBENCH, CASES / "logic_decoder_ungated.sv"], tmp_path))
    assert figures["unknown_outputs"] == 2
    assert figures["failures"] == 512 + 3


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate("rtl", [logic_bench.TESTBENCH, CASES / "logic_decoder_garbled.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate("routed", [logic_bench.TESTBENCH, tmp_path / "absent.v"], tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
