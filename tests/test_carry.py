from pathlib import Path

import numpy
import pytest

from measure import carry, post
from measure.readings import MeasureError

UNIT = 0.7e-3
LOW = 0.19
TAU = 40e-9
CASES = Path(__file__).parent / "cases"

# The sequence of benches/dac_carry.sp
SEQUENCE = [(0.2e-6, 512, 511), (0.7e-6, 511, 512), (1.2e-6, 512, 768), (2.0e-6, 768, 767), (2.5e-6, 767, 768)]
END = 3.0e-6


def level(code):
    return LOW + code * UNIT


def wave(glitches, step=1e-9):
    """OUT through the sequence: each step settles with TAU, plus a glitch of (height in V) with the same decay."""
    time = numpy.arange(0, END + step / 2, step)
    volts = numpy.full_like(time, level(SEQUENCE[0][1]))
    for edge, start, code in SEQUENCE:
        after = time >= edge
        height = level(start) - level(code) + glitches.get((start, code), 0.0)
        volts[after] = level(code) + height * numpy.exp(-(time[after] - edge) / TAU)
    return time, volts


def log(path, lines=None):
    if lines is None:
        lines = [f"carry_c{start}_c{code} = {edge:.6g}" for edge, start, code in SEQUENCE] + [f"carry_end = {END:.6g}"]
    (path / "run.log").write_text("\n".join(lines) + "\n")


def measure(glitches):
    time, volts = wave(glitches)
    return carry.glitches(time, volts, SEQUENCE, END)


def test_known_glitch_peak_and_area():
    found, unit = measure({(511, 512): -4 * UNIT, (512, 511): 13 * UNIT})
    assert unit == pytest.approx(UNIT, rel=1e-6)

    # The one-LSB step itself starts one LSB away from the final value, on the side away from the code.
    peak, impulse = found[(512, 511)]
    assert peak == pytest.approx(14, rel=1e-3)
    assert impulse == pytest.approx(14 * UNIT * TAU, rel=0.02)
    peak, impulse = found[(511, 512)]
    assert peak == pytest.approx(5, rel=1e-3)
    assert impulse == pytest.approx(5 * UNIT * TAU, rel=0.02)


def test_the_large_step_is_not_a_carry():
    found, _ = measure({})
    assert set(found) == {(512, 511), (511, 512), (768, 767), (767, 768)}
    assert all(peak == pytest.approx(1, rel=1e-3) for peak, _ in found.values())


def test_a_glitch_towards_the_final_value_is_counted_by_its_size():
    # A 3 LSB jump above 512 on the way up crosses the final value and ends 2 LSB above it.
    found, _ = measure({(511, 512): 3 * UNIT})
    assert found[(511, 512)][0] == pytest.approx(2, rel=1e-3)


def write_run(path, glitches):
    log(path)
    time, volts = wave(glitches)
    numpy.savetxt(path / "carry.txt", numpy.column_stack([time, volts]))


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


@pytest.mark.parametrize("first, second", [(2.0, 6.0), (6.0, 2.0)])
def test_worst_over_transitions_in_either_order(tmp_path, capsys, first, second):
    write_run(tmp_path, {(768, 767): first * UNIT, (511, 512): -second * UNIT})
    assert post.main(["carry", str(tmp_path)]) == 0
    out = figures(capsys.readouterr().out)
    assert out["peak_c768_c767_lsb"] == pytest.approx(first + 1, rel=1e-3)
    assert out["peak_c511_c512_lsb"] == pytest.approx(second + 1, rel=1e-3)
    assert out["glitch_peak_lsb"] == pytest.approx(max(first, second) + 1, rel=1e-3)
    assert out["glitch_impulse_nvs"] == pytest.approx((max(first, second) + 1) * UNIT * TAU * 1e9, rel=0.02)
    assert out["lsb_mv"] == pytest.approx(UNIT * 1e3, rel=1e-6)


def test_unsettled_wave_fails():
    time, volts = wave({})
    volts[(time > 2.97e-6) & (time < 2.98e-6)] += UNIT
    with pytest.raises(MeasureError):
        carry.glitches(time, volts, SEQUENCE, END)


def test_slow_tail_fails():
    time, volts = wave({})
    after = time >= SEQUENCE[-1][0]
    volts[after] += 5 * UNIT * numpy.exp(-(time[after] - SEQUENCE[-1][0]) / 200e-9)
    with pytest.raises(MeasureError):
        carry.glitches(time, volts, SEQUENCE, END)


def test_inverted_output_fails():
    time, volts = wave({})
    with pytest.raises(MeasureError):
        carry.glitches(time, 1 - volts, SEQUENCE, END)


def test_missing_wave_fails(tmp_path, capsys):
    log(tmp_path)
    assert post.main(["carry", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_end_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    log(tmp_path, [f"carry_c{start}_c{code} = {edge:.6g}" for edge, start, code in SEQUENCE])
    assert post.main(["carry", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_log_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    (tmp_path / "run.log").write_text((CASES / "carry_garbled.txt").read_text())
    assert post.main(["carry", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_edges_that_do_not_chain_fail(tmp_path):
    broken = [(0.2e-6, 512, 511), (0.7e-6, 767, 768)]
    with pytest.raises(MeasureError):
        carry.edges("\n".join([f"carry_c{start}_c{code} = {edge:g}" for edge, start, code in broken] + ["carry_end = 2e-6"]))


def test_edge_after_the_end_fails():
    with pytest.raises(MeasureError):
        carry.edges("carry_c511_c512 = 3e-6\ncarry_end = 2e-6\n")


def test_garbled_wave_fails(tmp_path, capsys):
    log(tmp_path)
    (tmp_path / "carry.txt").write_text("0 0.19\n1e-9 nan\n")
    assert post.main(["carry", str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    (tmp_path / "run.log").unlink()
    assert post.main(["carry", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
