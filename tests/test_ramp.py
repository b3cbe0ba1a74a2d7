import json

import numpy
import pytest

from measure import ramp
from measure.readings import MeasureError

LSB = 0.71 / 1023


def ideal():
    return 0.19 + numpy.arange(1024) * LSB


def write_runs(folder, volts, split=(0, 512, 1024), extra=""):
    folders = []
    for index, (first, stop) in enumerate(zip(split[:-1], split[1:])):
        run = folder / f"run_{index}"
        run.mkdir()
        lines = [f"out_c{code} = {volts[code]:.9f}" for code in range(first, stop)]
        (run / "run.log").write_text("\n".join(lines) + "\n" + extra)
        folders.append(run)
    return folders


def test_ideal_ramp_has_no_error():
    inl, dnl = ramp.linearity(ideal())
    assert numpy.max(numpy.abs(inl)) == pytest.approx(0, abs=1e-9)
    assert numpy.max(numpy.abs(dnl)) == pytest.approx(0, abs=1e-9)


def test_step_at_the_midscale_carry():
    volts = ideal()
    volts[512:] += 0.5 * LSB
    figures = ramp.summary(volts)
    # The endpoint line spreads the extra half LSB over the whole span
    step = 1 + 0.5 / 1023
    assert figures["dnl_worst_lsb"] == pytest.approx(1.5 / step - 1, abs=1e-9)
    assert figures["dnl_worst_code"] == 512
    assert figures["inl_worst_lsb"] == pytest.approx(0.5 * 512 / 1023, abs=1e-3)


def test_negative_bow_is_found_with_its_sign():
    codes = numpy.arange(1024)
    bow = -0.8 * numpy.sin(numpy.pi * codes / 1023)
    figures = ramp.summary(ideal() + bow * LSB)
    assert figures["inl_worst_lsb"] == pytest.approx(-0.8, abs=1e-3)
    assert figures["inl_worst_code"] in (511, 512)


def test_worst_takes_the_largest_magnitude_in_both_orders():
    assert ramp.worst(numpy.array([0.3, -0.7, 0.5])) == (-0.7, 1)
    assert ramp.worst(numpy.array([-0.3, 0.7, -0.5])) == (0.7, 1)


def test_model_difference_in_millivolts():
    model = ideal()
    volts = model.copy()
    volts[700] += 2e-3
    figures = ramp.summary(volts, model)
    assert figures["model_difference_mv"] == pytest.approx(2.0)
    assert figures["model_difference_code"] == 700


def test_runs_are_joined(tmp_path):
    volts = ideal()
    folders = write_runs(tmp_path, volts)
    assert numpy.allclose(ramp.ramp_outputs(folders), volts)


def test_missing_code_fails(tmp_path):
    folders = write_runs(tmp_path, ideal(), split=(0, 512, 1023))
    with pytest.raises(MeasureError, match="missing"):
        ramp.ramp_outputs(folders)


def test_code_in_two_runs_fails(tmp_path):
    folders = write_runs(tmp_path, ideal(), split=(0, 513, 1024))
    (folders[1] / "run.log").write_text((folders[1] / "run.log").read_text() + "out_c512 = 0.5\n")
    with pytest.raises(MeasureError, match="two runs"):
        ramp.ramp_outputs(folders)


def test_transient_operating_point_without_retry_fails(tmp_path):
    folders = write_runs(tmp_path, ideal(), extra="Transient op started\n")
    with pytest.raises(MeasureError, match="transient"):
        ramp.ramp_outputs(folders)


def test_garbled_line_fails(tmp_path):
    folders = write_runs(tmp_path, ideal(), extra="out_c3 = nan\n")
    with pytest.raises(MeasureError):
        ramp.ramp_outputs(folders)


def test_falling_ramp_fails():
    with pytest.raises(MeasureError):
        ramp.linearity(ideal()[::-1])


def test_model_file_without_its_ramp_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"other": [1, 2]}))
    with pytest.raises(MeasureError):
        ramp.model_ramp(path)


def test_main_prints_figures(tmp_path, capsys):
    write_runs(tmp_path, ideal())
    assert ramp.main([str(tmp_path)]) == 0
    assert "inl_worst_lsb = " in capsys.readouterr().out
    assert ramp.main([str(tmp_path / "none")]) == 1
