import numpy
import pytest

from measure import post
from test_transfer import CODES, ideal


def run(capsys, kind, folder):
    code = post.main([kind, str(folder)])
    return code, capsys.readouterr().out


def values(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_function_prints_min_step(tmp_path, capsys):
    (tmp_path / "run.log").write_text("".join(f"out_c{code} = {ideal(code):.9e}\n" for code in CODES))
    code, out = run(capsys, "function", tmp_path)
    assert code == 0
    assert values(out)["min_step_lsb"] == pytest.approx(1.0, rel=1e-6)


def test_static_prints_both_figures(tmp_path, capsys):
    text = "".join(f"out_c{code} = {ideal(code) + (0.006 if code == 512 else 0):.9e}\n" for code in CODES)
    (tmp_path / "run.log").write_text(text)
    code, out = run(capsys, "static", tmp_path)
    assert code == 0
    assert values(out)["midcode_error_mv"] == pytest.approx(6.0, rel=1e-4)


RETRY = ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully",
         "Note: code 512 solved again with gmin stepping", "Note: Starting dynamic gmin stepping"]


def static_log(path, lines, shift_lsb=0.0):
    unit = 0.71 / 1023
    outputs = [f"out_c{code} = {ideal(code) + (shift_lsb * unit if code >= 384 else 0):.10e}" for code in CODES]
    (path / "run.log").write_text("\n".join(lines + outputs) + "\n")


def test_static_reads_a_log_with_a_retried_code(tmp_path, capsys):
    static_log(tmp_path, ["Note: Starting source stepping", "Note: Source stepping completed"] + RETRY, shift_lsb=0.4)
    code, out = run(capsys, "static", tmp_path)
    assert code == 0
    assert values(out)["dnl_major_lsb"] == pytest.approx(0.4, rel=2e-3)


def test_static_fails_on_a_transient_operating_point(tmp_path, capsys):
    static_log(tmp_path, RETRY[:3])
    assert run(capsys, "static", tmp_path)[0] == 1


def test_static_fails_when_the_retry_ends_in_a_transient(tmp_path, capsys):
    static_log(tmp_path, RETRY + ["Warning: Dynamic gmin stepping failed"] + RETRY[:3])
    assert run(capsys, "static", tmp_path)[0] == 1


def test_missing_log_fails(tmp_path, capsys):
    assert run(capsys, "function", tmp_path)[0] == 1


def test_settling_needs_its_edges(tmp_path, capsys):
    (tmp_path / "run.log").write_text("edge_rise = 1e-6\n")
    numpy.savetxt(tmp_path / "settling.txt", numpy.zeros((20, 2)))
    assert run(capsys, "settling", tmp_path)[0] == 1


def test_garbled_wave_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("edge_rise = 1e-6\nedge_fall = 6e-6\nedge_end = 1.1e-5\n")
    (tmp_path / "settling.txt").write_text("0 0.19\n1e-9 nan\n")
    assert run(capsys, "settling", tmp_path)[0] == 1


def test_loop_reads_both_runs(tmp_path, capsys):
    frequency = numpy.logspace(1, 9, 161)
    gm, yo, cin = 1e-3, 1e-7, 1e-12
    # A one-stage amplifier loop: T = gm / (yo + s c), cut at its output.
    yin = 2j * numpy.pi * frequency * cin
    total = yo + yin + gm
    voltage = -(gm + yin) / total
    current = yin / total
    numpy.savetxt(tmp_path / "loop_a_v.txt", numpy.column_stack([frequency, voltage.real, voltage.imag]))
    numpy.savetxt(tmp_path / "loop_a_i.txt", numpy.column_stack([frequency, -current.real, -current.imag]))
    code, out = run(capsys, "loop", tmp_path)
    assert code == 0
    assert values(out)["pm_deg"] == pytest.approx(90, abs=1)
    assert values(out)["ugf_a_mhz"] == pytest.approx(gm / (2 * numpy.pi * cin) / 1e6, rel=0.02)


NOISE = """inoise_total = 1e-3
onoise_total = 5.000000e-05
onoise_total_r.xdut.xcmdiv.r1 = 3.000000e-05
onoise_total_r.xdut.xcmdiv.r1_thermal = 3.000000e-05
onoise_total_n.xdut.xa.xm1.nsg13_lv_nmos = 9.000000e-05
onoise_total_n.xdut.xa.xm1.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_total_n.xdut.xa.xm1.nsg13_lv_nmos_flicker = 3.000000e-05
onoise_total_n.xdut.xa.xm1.nsg13_lv_nmos_idid = 2.645751e-05
onoise_total_rload = 0.000000e+00
"""


def test_noise_shares_by_block(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(NOISE)
    code, out = run(capsys, "noise", tmp_path)
    assert code == 0
    assert values(out)["divider_share_uvrms"] == pytest.approx(30.0)
    assert values(out)["opamp_a_share_uvrms"] == pytest.approx(40.0)


def test_noise_that_does_not_add_up_fails(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(NOISE.replace("5.000000e-05", "9.000000e-05"))
    assert run(capsys, "noise", tmp_path)[0] == 1


def test_noise_without_total_fails(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(NOISE.replace("onoise_total = 5.000000e-05\n", ""))
    assert run(capsys, "noise", tmp_path)[0] == 1


def test_wakeup_times_both_cases(tmp_path, capsys):
    time = numpy.arange(0, 70e-6, 5e-9)
    final = 0.5453
    volts = numpy.where(time < 0.95e-6, 0.0, final - 0.3 * numpy.exp(-(time - 0.95e-6) / 1e-6))
    later = time >= 40.0005e-6
    volts[later] = final - 0.3 * numpy.exp(-(time[later] - 40.0005e-6) / 2e-6)
    volts[(time >= 30.0005e-6) & (time < 40.0005e-6)] = 0.0
    numpy.savetxt(tmp_path / "wakeup.txt", numpy.column_stack([time, volts]))
    (tmp_path / "run.log").write_text("edge_supply = 0.95e-06\nedge_disable = 3.00005e-05\nedge_enable = 4.00005e-05\nedge_end = 7e-05\n")
    code, out = run(capsys, "wakeup", tmp_path)
    assert code == 0
    expected = numpy.log(0.3 / (0.5 * 0.71 / 1023))
    assert values(out)["wake_supply_us"] == pytest.approx(1.0 * expected, rel=0.01)
    assert values(out)["wake_enable_us"] == pytest.approx(2.0 * expected, rel=0.01)
    assert values(out)["wake_us"] == pytest.approx(2.0 * expected, rel=0.01)
