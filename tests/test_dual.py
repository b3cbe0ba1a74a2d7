from pathlib import Path

import pytest

from measure import dual

CASES = Path(__file__).resolve().parent / "cases"
UNIT = dual.NOMINAL_LSB_V
MID = dual.MIDCODE_NOMINAL_V


def run(capsys, kind, folder):
    code = dual.main([kind, str(folder)])
    captured = capsys.readouterr()
    return code, captured.out


def values(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def write(folder, readings, extra=()):
    lines = list(extra) + [f"reading_{state}_{channel}_c{code} = {volts:.10e}" for (state, channel, code), volts in readings.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def static_readings(a=(0.0, 0.0, 0.0), b=(0.0, 0.0, 0.0)):
    """Offsets in volts from the nominal code 512: (other at 0, other at 1023, alone) for each channel."""
    return {("both_other0", "a", 512): MID + a[0], ("both_other1023", "a", 512): MID + a[1], ("a_alone", "a", 512): MID + a[2],
            ("both_other0", "b", 512): MID + b[0], ("both_other1023", "b", 512): MID + b[1], ("b_alone", "b", 512): MID + b[2]}


def span_readings(a_both=(0.18, 0.87), b_both=(0.18, 0.87), a_alone=(0.18, 0.87), b_alone=(0.18, 0.87)):
    found = {}
    for (state, channel), (low, high) in {("both", "a"): a_both, ("both", "b"): b_both, ("a_alone", "a"): a_alone, ("b_alone", "b"): b_alone}.items():
        found[(state, channel, 0)] = low
        found[(state, channel, 1023)] = high
    # The channel in standby sits at VSS and must never count
    found[("a_alone", "b", 0)] = found[("a_alone", "b", 1023)] = 0.0
    found[("b_alone", "a", 0)] = found[("b_alone", "a", 1023)] = 0.0
    return found


def test_nominal_line():
    assert MID == pytest.approx(0.52778, abs=5e-5)
    assert UNIT * 1e3 == pytest.approx(0.67175, abs=5e-5)


def test_static_known_answers(tmp_path, capsys):
    write(tmp_path, static_readings(a=(0.002, 0.002 + 0.1 * UNIT, -0.004), b=(0.001, 0.001 - 0.05 * UNIT, 0.0)))
    code, out = run(capsys, "static", tmp_path)
    found = values(out)
    assert code == 0
    assert found["midcode_error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert found["crosstalk_a_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert found["crosstalk_b_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert found["dc_crosstalk_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert found["out_a_a_alone_v"] == pytest.approx(MID - 0.004, abs=1e-6)


def assert_refused(capsys, kind, folder):
    code, out = run(capsys, kind, folder)
    assert code == 1
    assert out == ""


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_static_picks_the_worse_channel(tmp_path, capsys, first, second):
    offsets = {first: (0.003, 0.003 + 0.2 * UNIT, 0.003), second: (-0.006, -0.006 + 0.02 * UNIT, -0.006)}
    write(tmp_path, static_readings(**offsets))
    code, out = run(capsys, "static", tmp_path)
    found = values(out)
    assert code == 0
    assert found["midcode_error_mv"] == pytest.approx(6.0, abs=1e-3)
    assert found["dc_crosstalk_lsb"] == pytest.approx(0.2, abs=1e-4)


def test_static_error_in_the_alone_state_counts(tmp_path, capsys):
    write(tmp_path, static_readings(b=(0.0, 0.0, 0.012)))
    code, out = run(capsys, "static", tmp_path)
    assert code == 0
    assert values(out)["midcode_error_mv"] == pytest.approx(12.0, abs=1e-3)


def test_static_swapped_state_shows(tmp_path, capsys):
    readings = static_readings(a=(0.0, 0.3 * UNIT, 0.0))
    readings[("b_alone", "a", 512)] = readings.pop(("a_alone", "a", 512))
    write(tmp_path, readings)
    assert_refused(capsys, "static", tmp_path)


@pytest.mark.parametrize("missing", [("both_other0", "a", 512), ("both_other1023", "b", 512), ("b_alone", "b", 512)])
def test_static_missing_reading_fails(tmp_path, capsys, missing):
    readings = static_readings()
    del readings[missing]
    write(tmp_path, readings)
    assert_refused(capsys, "static", tmp_path)


def test_static_transient_operating_point_fails(tmp_path, capsys):
    write(tmp_path, static_readings(), ["Note: Transient op started", "Note: Transient op finished successfully"])
    assert_refused(capsys, "static", tmp_path)


@pytest.mark.parametrize("line", ["reading_both_other0_a_c512 = 0.52x", "reading_both_other0_a_c512 = nan", "reading_both_other0_a = 0.5",
                                  "reading_both_other0_a_c512 = 0.5 0.6"])
def test_static_garbled_line_fails(tmp_path, capsys, line):
    write(tmp_path, static_readings(), [line])
    assert_refused(capsys, "static", tmp_path)


def test_static_reading_printed_twice_fails(tmp_path, capsys):
    write(tmp_path, static_readings(), [f"reading_a_alone_a_c512 = {MID + 0.001:.10e}"])
    assert_refused(capsys, "static", tmp_path)


def test_missing_log_fails(tmp_path, capsys):
    assert_refused(capsys, "static", tmp_path)


def test_span_known_answers(tmp_path, capsys):
    write(tmp_path, span_readings(a_both=(0.17, 0.87), b_both=(0.18, 0.88), a_alone=(0.16, 0.84), b_alone=(0.19, 0.89)))
    code, out = run(capsys, "span", tmp_path)
    found = values(out)
    assert code == 0
    assert found["span_v"] == pytest.approx(0.68, abs=1e-9)
    assert found["out_min_v"] == pytest.approx(0.16, abs=1e-9)
    assert found["out_max_v"] == pytest.approx(0.89, abs=1e-9)


@pytest.mark.parametrize("first, second", [("a_both", "b_alone"), ("b_alone", "a_both")])
def test_span_picks_the_worst_in_both_orders(tmp_path, capsys, first, second):
    write(tmp_path, span_readings(**{first: (0.20, 0.86), second: (0.15, 0.92)}))
    code, out = run(capsys, "span", tmp_path)
    found = values(out)
    assert code == 0
    assert found["span_v"] == pytest.approx(0.66, abs=1e-9)
    assert found["out_min_v"] == pytest.approx(0.15, abs=1e-9)
    assert found["out_max_v"] == pytest.approx(0.92, abs=1e-9)


def test_span_swapped_channel_shows(tmp_path, capsys):
    readings = span_readings()
    readings[("a_alone", "a", 0)], readings[("a_alone", "b", 0)] = readings[("a_alone", "b", 0)], readings[("a_alone", "a", 0)]
    write(tmp_path, readings)
    code, out = run(capsys, "span", tmp_path)
    assert code == 0
    assert values(out)["out_min_v"] == pytest.approx(0.0, abs=1e-12)


def test_span_swapped_codes_fail(tmp_path, capsys):
    write(tmp_path, span_readings(b_alone=(0.87, 0.18)))
    assert_refused(capsys, "span", tmp_path)


@pytest.mark.parametrize("missing", [("both", "b", 0), ("a_alone", "a", 1023), ("b_alone", "b", 0)])
def test_span_missing_reading_fails(tmp_path, capsys, missing):
    readings = span_readings()
    del readings[missing]
    write(tmp_path, readings)
    assert_refused(capsys, "span", tmp_path)


def test_span_garbled_case_fails(tmp_path, capsys):
    assert_refused(capsys, "span", CASES / "dual_span_garbled")


def test_unknown_kind_is_refused(tmp_path, capsys):
    assert dual.main(["noise", str(tmp_path)]) == 2
