import numpy
import pytest

from model import bench, dac, netlist, transfer


def chain(count, ohms, sigma, first="a", second="b"):
    nodes = [first] + [f"n{k}" for k in range(1, count)] + [second]
    devices = [(nodes[k], nodes[k + 1], 1e-6, 10e-6, 1.0) for k in range(count)]
    network = netlist.Network(devices, first, second)
    return dac.Part(network, network.ohms({(1e-6, 10e-6): ohms}), numpy.full(count, sigma))


def inputs(sigma=0.002, offset_sigma=2e-4):
    parts = {"feedback": chain(1, 24e3, sigma), "injection": chain(1, 9.23e3, sigma),
             "divider_top": chain(31, 886.0, 2 * sigma), "divider_bottom": chain(13, 886.0, 2 * sigma)}
    return dac.Inputs(kelvin=300.15, vref=0.9, unit_ohm=20e3, unit_sigma=sigma, switch_ohm=50.0, offset_a=2e-4,
                      offset_b=6e-4, offset_sigma=offset_sigma, opamp_a_noise=2.85e-11, opamp_b_noise=2.85e-11, parts=parts)


def test_nominal_ramp_from_inputs_and_from_the_record_agree():
    corner = inputs()
    ramp = dac.nominal_ramp(corner)
    assert len(ramp) == 1024 and numpy.all(numpy.diff(ramp) > 0)
    assert dac.nominal_ramp(dict(corner.nominal_values())) == pytest.approx(ramp, abs=1e-15)
    assert ramp[0] == pytest.approx(0.19, abs=0.01) and ramp[-1] == pytest.approx(0.905, abs=0.01)


def test_record_without_a_value_fails():
    values = inputs().nominal_values()
    del values["switch_ohm"]
    with pytest.raises(ValueError):
        dac.nominal_ramp(values)
    with pytest.raises(ValueError):
        dac.nominal_ramp({**inputs().nominal_values(), "offset_a": float("nan")})


def test_draws_repeat_with_their_seed():
    first, again, other = dac.draws(inputs(), 4), dac.draws(inputs(), 4), dac.draws(inputs(), 4, seed=1)
    assert numpy.array_equal(first, again)
    assert not numpy.allclose(first, other)


def test_draws_without_spread_are_the_nominal_ramp():
    outputs = dac.draws(inputs(sigma=0.0, offset_sigma=0.0), 3)
    assert outputs == pytest.approx(numpy.tile(dac.nominal_ramp(inputs()), (3, 1)), abs=1e-15)


def bumped(size):
    ramp = numpy.linspace(0.19, 0.9, 1024)
    return ramp + size * (0.71 / 1023) * (transfer.CODES == 300)


@pytest.mark.parametrize("order", [(0.3, 1.2), (1.2, 0.3)])
def test_worst_draw_and_yield_in_both_orders(order):
    figures, inl, dnl, median, worst = dac.linearity_figures(numpy.array([bumped(size) for size in order]))
    assert figures["inl_yield_pct"] == pytest.approx(50.0)
    assert figures["inl_worst_lsb"] == pytest.approx(1.2, rel=1e-6)
    assert figures["dnl_worst_lsb"] == pytest.approx(1.2, rel=1e-6)
    assert worst == order.index(1.2) and median == worst
    assert inl[worst, 300] == pytest.approx(1.2, rel=1e-6)


def test_bench_figures_from_known_inputs():
    corner = inputs()
    groups, total = dac.output_noise(corner, 512)
    loads = {"ladder": 29.8e-6, "dump": 15.0e-6, "opamp_a": 23.3e-6, "common": 0.2506}
    transistors = {**groups, "opamp_b": groups["opamp_b"] * 10 ** (0.2 / 20), "rest": 1e-6}
    figures, record = bench.evaluate(corner, (886.0, 0.004), total, transistors, loads)
    assert figures["noise_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["group_opamp_b_error_db"] == pytest.approx(0.2, rel=1e-9)
    assert figures["group_opamp_a_error_db"] == figures["group_divider_error_db"] == 0.0
    assert figures["transistors_rest_uvrms"] == pytest.approx(1.0)
    assert figures["ladder_current_ua"] == pytest.approx(29.8)
    assert figures["r_f_kohm"] == pytest.approx(24.0)
    assert figures["offset_sigma_mv"] == pytest.approx(0.2)
    assert 0 < figures["inl_p95_lsb"] <= figures["inl_worst_lsb"]
    assert figures["inl_yield_pct"] == pytest.approx(100.0)
    assert len(record["nominal_v"]) == 1024 and len(record["worst_draw"]["dnl_lsb"]) == 1023
    assert record["draws"] == dac.DRAWS
