import numpy
import pytest

from model import transfer

UNIT = 20e3


def circuit(units=None, switch=0.0, offset_a=0.0, offset_b=0.0, source=1e3):
    units = numpy.full(transfer.LADDER_UNITS, UNIT) if units is None else units
    legs, arms = transfer.ladder(units, switch)
    return transfer.Circuit(legs, arms, 1.2 * UNIT, 6 / 13 * UNIT, 31 * 886.0, 13 * 886.0, 0.9, source, offset_a, offset_b)


def with_leg(leg, factor, base=None):
    units = numpy.full(transfer.LADDER_UNITS, UNIT) if base is None else base.copy()
    index = (transfer.SWITCHED + ["term"]).index(leg)
    units[index * transfer.LEG_UNITS:(index + 1) * transfer.LEG_UNITS] *= factor
    return units


def test_switches_follow_the_code():
    steer = transfer.to_vg([0, 1, 511, 512, 1023])
    assert steer[0].tolist() == [1.0] * 14
    assert steer[1].tolist() == [1.0] * 13 + [0.0]
    assert steer[2].tolist() == [0, 0, 0, 1, 1, 1, 1] + [0] * 7
    assert steer[3].tolist() == [0, 0, 0, 0, 1, 1, 1] + [1] * 7
    assert steer[4].tolist() == [0.0] * 14


def test_ideal_ladder_follows_the_ideal_transfer():
    ideal = circuit()
    nodes = ideal.solve()
    v_ref, v_cm = nodes[0, transfer.REF], nodes[0, transfer.DUMP]
    lsb_current = (v_ref - v_cm) / (1024 * UNIT)
    expected = transfer.ideal_output(transfer.CODES, v_cm, 1.2 * UNIT, 6 / 13 * UNIT, lsb_current)
    assert ideal.outputs() == pytest.approx(expected, rel=1e-12)
    assert v_ref == pytest.approx(0.9 / (1 + 1e3 / (44 * 886.0) + 1e3 * (1 - 13 / 44) / UNIT), rel=1e-12)


def test_ideal_ladder_has_zero_inl_and_dnl():
    inl, dnl = transfer.linearity(circuit().outputs())
    assert numpy.abs(inl).max() < 1e-9
    assert numpy.abs(dnl).max() < 1e-9


def test_common_mode_offset_leaves_the_ramp_straight():
    inl, _ = transfer.linearity(circuit(offset_b=2e-3).outputs())
    assert numpy.abs(inl).max() < 1e-9


@pytest.mark.parametrize("factor, sign", [(1.001, -1), (0.999, +1)])
def test_weak_leg_is_found_at_its_major_carry(factor, sign):
    _, dnl = transfer.linearity(circuit(with_leg("u4", factor)).outputs())
    carries = {code: dnl[0, code] for code in range(127, 1023, 128)}
    size = 128 * abs(1 - 1 / factor) * (1 - 1 / 1023)
    assert carries[511] == pytest.approx(sign * size, rel=0.01)
    assert max(abs(value) for code, value in carries.items() if code != 511) < 0.01 * size
    assert numpy.argmax(numpy.abs(dnl[0])) == 511


def test_binary_leg_error_lands_on_its_own_bit():
    _, dnl = transfer.linearity(circuit(with_leg("b5", 1.004)).outputs())
    assert numpy.argmax(numpy.abs(dnl[0][:128])) == 31
    assert dnl[0, 31] == pytest.approx(-32 * (1 - 1 / 1.004), rel=0.05)


def test_reduced_solution_matches_the_full_network():
    generator = numpy.random.default_rng(3)
    drawn = circuit(UNIT * (1 + 0.01 * generator.standard_normal(transfer.LADDER_UNITS)), switch=80.0,
                    offset_a=1.5e-3, offset_b=-0.7e-3)
    assert drawn.outputs() == pytest.approx(drawn.solve()[:, transfer.OUT], abs=1e-12)


def test_full_scale_output_is_the_injection_gain():
    offset = circuit(offset_a=1e-3, offset_b=0.5e-3)
    nodes = offset.solve([1023])[0]
    assert nodes[transfer.VG] - nodes[transfer.DUMP] == pytest.approx(1e-3, abs=1e-12)
    assert nodes[transfer.OUT] == pytest.approx(nodes[transfer.VG] * (1 + 1.2 / (6 / 13)), rel=1e-12)


def test_sensitivities_match_a_finite_difference():
    base = circuit(with_leg("u2", 1.01), switch=60.0)
    gains = base.sensitivities(512)
    step = 1e-6
    for name, index in [("offset_a", transfer.AMP_A), ("offset_b", transfer.AMP_B)]:
        moved = circuit(with_leg("u2", 1.01), switch=60.0, **{name: step})
        assert (moved.outputs([512])[0] - base.outputs([512])[0]) / step == pytest.approx(gains[index], rel=1e-6)


def test_noise_gain_is_highest_at_code_zero():
    gains = [circuit().sensitivities(code)[transfer.AMP_A] for code in (0, 512, 1023)]
    assert gains[0] > gains[1] > gains[2] == pytest.approx(1 + 1.2 / (6 / 13), rel=1e-9)


def test_falling_ramp_fails():
    outputs = circuit().outputs()
    with pytest.raises(ValueError):
        transfer.linearity(outputs[::-1])
    broken = outputs.copy()
    broken[300] = numpy.nan
    with pytest.raises(ValueError):
        transfer.linearity(broken)


def test_ladder_takes_every_unit():
    with pytest.raises(ValueError):
        transfer.ladder(numpy.full(transfer.LADDER_UNITS - 1, UNIT))
    legs, arms = transfer.ladder(numpy.full(transfer.LADDER_UNITS, UNIT), 50.0)
    assert legs["u1"] == pytest.approx(8 * UNIT + 50.0)
    assert arms["n3"] == pytest.approx(4 * UNIT)
    assert transfer.LADDER_UNITS == 148


def test_output_dependent_error_of_a_bows_the_ramp():
    # VG - DUMP falling by 1.3 mV per volt at OUT steers less current into VG at low codes
    # than at mid-scale, which bows the ramp below its end-point line.
    legs, arms = transfer.ladder(numpy.full(transfer.LADDER_UNITS, UNIT))
    bowed = transfer.Circuit(legs, arms, 1.2 * UNIT, 6 / 13 * UNIT, 31 * 886.0, 13 * 886.0, 0.9, 1e3, slope_a=-1.3e-3)
    inl, _ = transfer.linearity(bowed.outputs())
    assert inl[0, 512] < -0.2
    assert numpy.argmin(inl[0]) in range(400, 624)
    nodes = bowed.solve([0, 1023])
    errors = nodes[:, transfer.VG] - nodes[:, transfer.DUMP]
    assert errors == pytest.approx(-1.3e-3 * nodes[:, transfer.OUT], rel=1e-9)


def test_b_error_follows_its_sink_current():
    legs, arms = transfer.ladder(numpy.full(transfer.LADDER_UNITS, UNIT))
    loaded = transfer.Circuit(legs, arms, 1.2 * UNIT, 6 / 13 * UNIT, 31 * 886.0, 13 * 886.0, 0.9, 1e3, resistance_b=9.0)
    nodes = loaded.solve([0, 1023])
    error = nodes[:, transfer.DUMP] - loaded.ratio * nodes[:, transfer.REF]
    # B sinks only the termination's LSB current at code 0 and the whole ladder current at code 1023
    assert error == pytest.approx(-9.0 * nodes[:, transfer.AMP_B], rel=1e-9)
    assert -nodes[0, transfer.AMP_B] == pytest.approx(30e-6 / 1024, rel=0.1)
    assert -nodes[1, transfer.AMP_B] == pytest.approx(30e-6, rel=0.1)
