import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import dual_transient
from measure.readings import MeasureError

CASES = Path(__file__).parent / "cases"
UNIT = dual_transient.NOMINAL_LSB_V
LOW = 0.19
SPAN = 1023 * UNIT
TAU = 50e-9
STEP = 2e-9

# The sequence of benches/dual_settling.sp
EDGES = {"a": (0.5e-6, 2.5e-6, 4.5e-6), "b": (6e-6, 8e-6, 10e-6)}
END = 10e-6


def level(code):
    return LOW + code * UNIT


def axis(end=END):
    return numpy.arange(0, end + STEP / 2, STEP)


def glitch(time, edge, height, tau=TAU):
    after = time >= edge
    wave = numpy.zeros_like(time)
    wave[after] = height * numpy.exp(-(time[after] - edge) / tau)
    return wave


def settling_waves(taus, glitches):
    """OUT_A and OUT_B through the settling sequence.

    taus[channel] is the time constant of its own steps, glitches[(channel, edge)] the height
    in LSB that this edge of the channel puts on the other one at code 512.
    """
    time = axis()
    middle = EDGES["a"][2]
    settle = numpy.exp(-(time - middle) / 100e-9)
    outputs = {
        "a": numpy.where(time < middle, level(0), level(512) - 512 * UNIT * settle),
        "b": numpy.where(time < middle, level(512), level(0) + 512 * UNIT * settle),
    }
    for channel, (rise, fall, end) in EDGES.items():
        victim = "b" if channel == "a" else "a"
        tau = taus[channel]
        own = outputs[channel]
        up = (time >= rise) & (time < fall)
        own[up] = level(0) + SPAN * (1 - numpy.exp(-(time[up] - rise) / tau))
        top = own[up][-1]
        down = (time >= fall) & (time <= end)
        own[down] = level(0) + (top - level(0)) * numpy.exp(-(time[down] - fall) / tau)
        for edge, stop, direction in ((rise, fall, "rise"), (fall, end + STEP, "fall")):
            span = (time >= edge) & (time < stop)
            outputs[victim][span] = level(512) + glitch(time, edge, glitches.get((channel, direction), 0.0) * UNIT)[span]
    return time, outputs


def write_wave(path, time, *waves):
    numpy.savetxt(path, numpy.column_stack([column for wave in waves for column in (time, wave)]), fmt="%.12e")


def settling_folder(folder, taus=None, glitches=None, lines=None):
    time, outputs = settling_waves(taus or {"a": 100e-9, "b": 100e-9}, glitches or {})
    write_wave(folder / "settling.txt", time, outputs["a"], outputs["b"])
    if lines is None:
        lines = [f"edge_{channel}_{name} = {value:.6g}" for channel, edges in EDGES.items() for name, value in zip(("rise", "fall", "end"), edges)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def measured(kind, folder):
    return dict(getattr(dual_transient, kind)(folder))


def expected_settling(tau):
    return tau * numpy.log(SPAN / (0.5 * UNIT)) * 1e6


# Settling and DAC-to-DAC crosstalk

def test_the_lsb_follows_the_dual_refn():
    assert UNIT == pytest.approx(0.67175e-3, rel=1e-4)


def test_known_crosstalk_peak_and_area(tmp_path):
    found = measured("settling_times", settling_folder(tmp_path, glitches={("a", "rise"): 0.8, ("b", "fall"): -0.3}))
    assert found["crosstalk_a_to_b_rise_peak_lsb"] == pytest.approx(0.8, rel=1e-3)
    assert found["crosstalk_a_to_b_rise_impulse_nvs"] == pytest.approx(0.8 * UNIT * TAU * 1e9, rel=0.03)
    assert found["crosstalk_b_to_a_fall_peak_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert found["crosstalk_a_to_b_fall_peak_lsb"] < 0.01
    assert found["crosstalk_b_to_a_rise_peak_lsb"] < 0.01
    assert found["crosstalk_peak_lsb"] == pytest.approx(0.8, rel=1e-3)
    assert found["crosstalk_impulse_nvs"] == pytest.approx(0.8 * UNIT * TAU * 1e9, rel=0.03)


@pytest.mark.parametrize("glitches, worst", [
    ({("a", "rise"): 0.4, ("b", "fall"): 0.9}, "crosstalk_b_to_a_fall_peak_lsb"),
    ({("a", "rise"): 0.9, ("b", "fall"): 0.4}, "crosstalk_a_to_b_rise_peak_lsb"),
    ({("a", "fall"): -0.9, ("b", "rise"): 0.4}, "crosstalk_a_to_b_fall_peak_lsb"),
    ({("a", "fall"): 0.4, ("b", "rise"): -0.9}, "crosstalk_b_to_a_rise_peak_lsb"),
])
def test_the_worst_edge_and_victim_are_picked(tmp_path, glitches, worst):
    found = measured("settling_times", settling_folder(tmp_path, glitches=glitches))
    assert found[worst] == pytest.approx(0.9, rel=1e-3)
    assert found["crosstalk_peak_lsb"] == pytest.approx(0.9, rel=1e-3)


def test_a_lasting_shift_is_signed(tmp_path):
    folder = settling_folder(tmp_path)
    time, outputs = settling_waves({"a": 100e-9, "b": 100e-9}, {})
    rise, fall, _ = EDGES["a"]
    moved = (time >= rise) & (time < fall)
    outputs["b"][moved] -= 0.2 * UNIT * (1 - numpy.exp(-(time[moved] - rise) / TAU))
    write_wave(folder / "settling.txt", time, outputs["a"], outputs["b"])
    found = measured("settling_times", folder)
    assert found["crosstalk_a_to_b_rise_shift_lsb"] == pytest.approx(-0.2, rel=0.01)
    assert found["crosstalk_a_to_b_rise_peak_lsb"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("tau_a, tau_b", [(80e-9, 160e-9), (160e-9, 80e-9)])
def test_each_channel_settles_on_its_own(tmp_path, tau_a, tau_b):
    found = measured("settling_times", settling_folder(tmp_path, taus={"a": tau_a, "b": tau_b}))
    assert found["settle_a_rise_us"] == pytest.approx(expected_settling(tau_a), rel=0.02)
    assert found["settle_b_fall_us"] == pytest.approx(expected_settling(tau_b), rel=0.02)
    assert found["settle_us"] == pytest.approx(expected_settling(160e-9), rel=0.02)


def test_a_missing_edge_fails(tmp_path):
    lines = [f"edge_a_{name} = {value:.6g}" for name, value in zip(("rise", "fall", "end"), EDGES["a"])]
    with pytest.raises(MeasureError):
        measured("settling_times", settling_folder(tmp_path, lines=lines))


def test_a_missing_channel_fails(tmp_path):
    folder = settling_folder(tmp_path)
    time, outputs = settling_waves({"a": 100e-9, "b": 100e-9}, {})
    write_wave(folder / "settling.txt", time, outputs["a"])
    with pytest.raises(MeasureError):
        measured("settling_times", folder)


def test_a_short_wave_fails(tmp_path):
    folder = settling_folder(tmp_path)
    time, outputs = settling_waves({"a": 100e-9, "b": 100e-9}, {})
    kept = time < 9e-6
    write_wave(folder / "settling.txt", time[kept], outputs["a"][kept], outputs["b"][kept])
    with pytest.raises(MeasureError):
        measured("settling_times", folder)


def test_an_unsettled_victim_fails(tmp_path):
    folder = settling_folder(tmp_path)
    time, outputs = settling_waves({"a": 100e-9, "b": 100e-9}, {})
    rise, fall, _ = EDGES["a"]
    moving = (time >= rise) & (time < fall)
    outputs["b"][moving] += UNIT * (time[moving] - rise) / 1e-6
    write_wave(folder / "settling.txt", time, outputs["a"], outputs["b"])
    with pytest.raises(MeasureError):
        measured("settling_times", folder)


def test_a_garbled_wave_exits_without_a_figure(tmp_path, capsys):
    folder = settling_folder(tmp_path)
    shutil.copy(CASES / "dual_settling_garbled.txt", folder / "settling.txt")
    assert dual_transient.main(["settling", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_good_folder_prints_the_rows(tmp_path, capsys):
    folder = settling_folder(tmp_path, glitches={("b", "rise"): 0.6})
    assert dual_transient.main(["settling", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["crosstalk_peak_lsb"]) == pytest.approx(0.6, rel=1e-3)
    assert "settle_us" in lines


# Function, enable crosstalk and wake

# The sequence of benches/dual_function.sp
SAMPLES = [
    ("a", "both", 511, 2), ("a", "both", 512, 4), ("b", "both", 511, 2), ("b", "both", 512, 4),
    ("a", "alone", 511, 10), ("a", "alone", 512, 12), ("b", "alone", 511, 22), ("b", "alone", 512, 24),
]
ENABLES = {("b", "fall"): (4e-6, 8e-6), ("b", "rise"): (12e-6, 16e-6), ("a", "fall"): (16e-6, 20e-6), ("a", "rise"): (24e-6, 28e-6)}
FUNCTION_END = 28e-6
PARK_DELAY = 1.1e-6
VG_DELAY = 0.4e-6


def function_folder(folder, steps=None, glitches=None, lines=None, drop=None):
    """steps[(channel, state)] is the 511 to 512 step in LSB, glitches[(channel, direction)] the
    height in LSB that this EN change puts on the other channel at code 512."""
    steps = steps or {}
    if lines is None:
        lines = []
        for channel, state, code, _ in SAMPLES:
            if (channel, state, code) == drop:
                continue
            volts = level(code) if code != 512 else level(511) + steps.get((channel, state), 1.0) * UNIT
            lines.append(f"out_{channel}_{state}_c{code} = {volts:.9g}")
        for (channel, direction), (start, stop) in ENABLES.items():
            lines += [f"enable_{channel}_{direction} = {start:.6g}", f"enable_{channel}_{direction}_end = {stop:.6g}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    time = axis(FUNCTION_END)
    outputs = {channel: numpy.full_like(time, level(512)) for channel in "ab"}
    for (channel, direction), (start, stop) in ENABLES.items():
        victim = "b" if channel == "a" else "a"
        span = (time >= start) & (time < stop)
        outputs[victim][span] += glitch(time, start, (glitches or {}).get((channel, direction), 0.0) * UNIT)[span]
    write_wave(folder / "function.txt", time, outputs["a"], outputs["b"])

    # Each waking channel: VG reaches VP after VG_DELAY, park falls after PARK_DELAY
    nodes = []
    for channel in "ab":
        start = ENABLES[(channel, "rise")][0]
        vp = numpy.full_like(time, 0.25)
        vg = numpy.where(time < start + VG_DELAY, 0.0, 0.25)
        park = numpy.where((time >= start) & (time < start + PARK_DELAY), 1.2, 0.0)
        nodes += [vg, vp, park]
    write_wave(folder / "wake.txt", time, *nodes)
    return folder


def test_the_smallest_step_of_any_channel_and_state(tmp_path):
    found = measured("function", function_folder(tmp_path, steps={("b", "alone"): 0.45, ("a", "both"): 0.9}))
    assert found["step_b_alone_lsb"] == pytest.approx(0.45, rel=1e-3)
    assert found["step_a_both_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert found["step_a_alone_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert found["min_step_lsb"] == pytest.approx(0.45, rel=1e-3)


def test_a_negative_step_shows(tmp_path):
    found = measured("function", function_folder(tmp_path, steps={("a", "alone"): -0.5}))
    assert found["min_step_lsb"] == pytest.approx(-0.5, rel=1e-3)


@pytest.mark.parametrize("glitches, worst", [
    ({("b", "fall"): 0.3, ("a", "rise"): -0.7}, "enable_a_to_b_rise_peak_lsb"),
    ({("b", "fall"): -0.7, ("a", "rise"): 0.3}, "enable_b_to_a_fall_peak_lsb"),
    ({("b", "rise"): 0.7, ("a", "fall"): 0.3}, "enable_b_to_a_rise_peak_lsb"),
    ({("b", "rise"): 0.3, ("a", "fall"): 0.7}, "enable_a_to_b_fall_peak_lsb"),
])
def test_the_worst_enable_event_is_picked(tmp_path, glitches, worst):
    found = measured("function", function_folder(tmp_path, glitches=glitches))
    assert found[worst] == pytest.approx(0.7, rel=1e-3)
    assert found["enable_peak_lsb"] == pytest.approx(0.7, rel=1e-3)
    assert found["enable_impulse_nvs"] == pytest.approx(0.7 * UNIT * TAU * 1e9, rel=0.03)


def test_the_wake_of_each_channel(tmp_path):
    found = measured("function", function_folder(tmp_path))
    for channel in "ab":
        assert found[f"wake_{channel}_park_us"] == pytest.approx(PARK_DELAY * 1e6, abs=0.005)
        assert found[f"wake_{channel}_vg_held_us"] == pytest.approx((PARK_DELAY - VG_DELAY) * 1e6, abs=0.005)
        assert found[f"wake_{channel}_vg_error_mv"] == pytest.approx(0, abs=1e-9)


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        measured("function", function_folder(tmp_path, drop=("b", "alone", 511)))


def test_a_missing_enable_event_fails(tmp_path, capsys):
    folder = function_folder(tmp_path)
    lines = [line for line in (folder / "run.log").read_text().splitlines() if not line.startswith("enable_a_rise")]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    assert dual_transient.main(["function", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_missing_wake_file_fails(tmp_path):
    folder = function_folder(tmp_path)
    (folder / "wake.txt").unlink()
    with pytest.raises(MeasureError):
        measured("function", folder)


def test_a_failed_measure_fails(tmp_path):
    folder = function_folder(tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write("meas tran out_a_alone_c511 failed!\n")
    with pytest.raises(MeasureError):
        measured("function", folder)


# The benches' pin sources

ROOT = Path(__file__).resolve().parent.parent


def generated(kind):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dual_sequences.py"), kind], check=True, capture_output=True, text=True).stdout


@pytest.mark.parametrize("kind", ["function", "settling"])
def test_the_sequence_includes_are_current(kind):
    assert (ROOT / "benches" / f"dual_{kind}_codes.spice").read_text() == generated(kind)


def held(schedule, time):
    """Codes of a and b and both ENs in force at time (us)."""
    state = [None] * 4
    for start, *values in schedule:
        if start > time:
            break
        state = [value if value is not None else old for value, old in zip(values, state)]
    return state


def test_every_sample_reads_the_code_and_state_it_names():
    sys.path.insert(0, str(ROOT / "benches"))
    import dual_sequences as sequences

    schedule = sequences.FUNCTION
    for channel, state, code, end in sequences.SAMPLES:
        time = end - 0.02
        code_a, code_b, enable_a, enable_b = held(schedule, time)
        assert (code_a if channel == "a" else code_b) == code
        assert (enable_a, enable_b) == ((1, 1) if state == "both" else (1, 0) if channel == "a" else (0, 1))
        assert held(schedule, time - 1.9) == held(schedule, time)

    # Each EN change finds the other channel at code 512, held from before
    for channel, direction, start, end in sequences.ENABLES:
        before = held(schedule, start - 0.5)
        after = held(schedule, end - 0.01)
        victim = 1 if channel == "a" else 0
        assert before[victim] == after[victim] == 512
        assert after[2 if channel == "a" else 3] == (1 if direction == "rise" else 0)
