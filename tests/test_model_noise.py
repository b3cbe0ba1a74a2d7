import math

import numpy
import pytest

from model import noise, transfer

KT4 = 4 * noise.BOLTZMANN * 300.0
WIDTH = 1e5 - 1e2


def test_sum_of_known_inputs():
    sensitivity = numpy.zeros(transfer.SIZE)
    sensitivity[transfer.AMP_A], sensitivity[transfer.AMP_B] = 2.0, 3.0
    sensitivity[transfer.VG], sensitivity[transfer.OUT] = 2e4, 5e3
    resistors = [("resistors", transfer.VG, transfer.GROUND, 1e4), ("resistors", transfer.VG, transfer.OUT, 2e4)]
    found = noise.powers(sensitivity, resistors, 300.0, 1e-12, 4e-12, 8e3)
    assert found["opamp_a"] == pytest.approx(4 * 1e-12, rel=1e-12)
    assert found["opamp_b"] == pytest.approx(9 * 4e-12, rel=1e-12)
    assert found["divider"] == pytest.approx(9 * KT4 * 8e3 * WIDTH, rel=1e-12)
    assert found["resistors"] == pytest.approx(KT4 * WIDTH * ((2e4) ** 2 / 1e4 + (1.5e4) ** 2 / 2e4), rel=1e-12)


def test_full_scale_noise_by_hand():
    units = numpy.full(transfer.LADDER_UNITS, 20e3)
    legs, arms = transfer.ladder(units, 50.0)
    feedback, injection, top, bottom = 24e3, 9.2e3, 27e3, 12e3
    held = transfer.Circuit(legs, arms, feedback, injection, top, bottom, 0.9, 1e-9)
    source = top * bottom / (top + bottom)
    groups, total = noise.output_noise(held, 1023, 300.0, 2e-11, 3e-11, source)
    gain = 1 + feedback / injection
    assert groups["opamp_a"] == pytest.approx(gain * math.sqrt(2e-11), rel=1e-6)
    assert groups["opamp_b"] == pytest.approx(gain * math.sqrt(3e-11), rel=1e-6)
    assert groups["divider"] == pytest.approx(gain * math.sqrt(KT4 * source * WIDTH), rel=1e-6)
    assert groups["resistors"] == pytest.approx(math.sqrt(KT4 * WIDTH * (feedback + feedback**2 / injection)), rel=1e-6)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in groups.values())), rel=1e-12)


def test_ladder_adds_noise_when_it_feeds_vg():
    legs, arms = transfer.ladder(numpy.full(transfer.LADDER_UNITS, 20e3))
    circuit = transfer.Circuit(legs, arms, 24e3, 9.2e3, 27e3, 12e3, 0.9, 1e-9)
    low = noise.output_noise(circuit, 1023, 300.0, 0.0, 0.0, 0.0)[0]["resistors"]
    high = noise.output_noise(circuit, 0, 300.0, 0.0, 0.0, 0.0)[0]["resistors"]
    assert high > 1.05 * low


@pytest.mark.parametrize("bad", [float("nan"), -1e-12, float("inf")])
def test_bad_noise_input_fails(bad):
    sensitivity = numpy.ones(transfer.SIZE)
    with pytest.raises(ValueError):
        noise.powers(sensitivity, [], 300.0, bad, 1e-12, 8e3)
    with pytest.raises(ValueError):
        noise.powers(sensitivity, [], bad, 1e-12, 1e-12, 8e3)


def test_error_in_db_both_ways():
    assert noise.error_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert noise.error_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)
    assert noise.error_db(38.11, 38.03) == pytest.approx(0.01825, rel=1e-2)
    for model, transistors in [(0.0, 1.0), (1.0, float("nan")), (-1.0, 1.0)]:
        with pytest.raises(ValueError):
            noise.error_db(model, transistors)


GROUPS = {"opamp_a": 2.0, "opamp_b": 1.0, "divider": 1.5, "resistors": 1.3}


def test_group_errors_in_both_orders():
    other = {"opamp_a": 1.0, "opamp_b": 2.0, "divider": 1.5, "resistors": 1.3 * 10 ** (0.3 / 20)}
    forward, backward = noise.group_errors(GROUPS, other), noise.group_errors(other, GROUPS)
    assert forward == pytest.approx(backward)
    assert forward["opamp_a"] == pytest.approx(6.0206, rel=1e-4)
    assert forward["opamp_b"] == pytest.approx(6.0206, rel=1e-4)
    assert forward["divider"] == 0.0
    assert forward["resistors"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("change", [{"divider": 0.0}, {"opamp_b": float("nan")}, {"resistors": float("inf")},
                                    {"opamp_a": -2.0}])
def test_group_errors_with_a_dead_group_fail(change):
    with pytest.raises(ValueError):
        noise.group_errors(GROUPS, {**GROUPS, **change})
    with pytest.raises(ValueError):
        noise.group_errors({**GROUPS, **change}, GROUPS)


@pytest.mark.parametrize("group", ["opamp_a", "opamp_b", "divider", "resistors"])
def test_group_errors_with_a_missing_group_fail(group):
    without = {name: value for name, value in GROUPS.items() if name != group}
    with pytest.raises(ValueError, match=group):
        noise.group_errors(GROUPS, without)
    with pytest.raises(ValueError, match=group):
        noise.group_errors(without, GROUPS)
