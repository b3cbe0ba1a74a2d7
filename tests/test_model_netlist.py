from pathlib import Path

import pytest

from model import netlist

CASES = Path(__file__).parent / "cases"
OHMS = {(1e-6, 10e-6): 1000.0, (1e-6, 20e-6): 2000.0}


def devices(name="networks"):
    return netlist.resistors(netlist.subcircuit((CASES / "model_networks.spice").read_text(), name))


def test_numbers_with_suffixes():
    assert netlist.number("77.575u") == pytest.approx(77.575e-6)
    assert netlist.number("1.5meg") == pytest.approx(1.5e6)
    assert netlist.number("3m") == pytest.approx(3e-3)
    with pytest.raises(netlist.NetlistError):
        netlist.number("abc")
    with pytest.raises(netlist.NetlistError):
        netlist.number("nan")


def test_series_and_parallel_units():
    network = netlist.Network(devices(), "top", "bottom")
    assert network.resistance(network.ohms(OHMS)) == pytest.approx(1500.0, rel=1e-12)


def test_unbalanced_bridge_with_a_multiplier():
    network = netlist.Network(devices(), "left", "vss")
    assert network.resistance(network.ohms(OHMS)) == pytest.approx(1400.0, rel=1e-12)


def test_terminals_in_either_order():
    forward = netlist.Network(devices(), "left", "vss")
    backward = netlist.Network(devices(), "vss", "left")
    assert forward.resistance(forward.ohms(OHMS)) == pytest.approx(backward.resistance(backward.ohms(OHMS)))


def test_each_device_drawn_on_its_own():
    network = netlist.Network(devices(), "top", "bottom")
    ohms = network.ohms(OHMS)
    ohms[[k for k, device in enumerate(network.devices) if device[:2] == ("top", "middle")][0]] *= 2
    assert network.resistance(ohms) == pytest.approx(2500.0, rel=1e-12)


def test_only_the_named_subcircuit_is_read():
    assert len(devices("other")) == 1
    with pytest.raises(netlist.NetlistError):
        devices("core")


def test_missing_node_fails():
    with pytest.raises(netlist.NetlistError, match="out"):
        netlist.Network(devices(), "top", "out")


def test_unjoined_nodes_fail():
    with pytest.raises(netlist.NetlistError, match="not joined"):
        netlist.Network(devices(), "top", "left")


def test_unknown_unit_size_fails():
    network = netlist.Network(devices(), "left", "vss")
    with pytest.raises(netlist.NetlistError, match="no resistance known"):
        network.ohms({(1e-6, 10e-6): 1000.0})


def test_bad_resistance_fails():
    network = netlist.Network(devices(), "top", "bottom")
    ohms = network.ohms(OHMS)
    ohms[0] = float("nan")
    with pytest.raises(netlist.NetlistError):
        network.resistance(ohms)
    with pytest.raises(netlist.NetlistError):
        network.resistance(ohms[:-1])


def test_garbled_instance_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.resistors(["xr1 a b vss rppd w=1u l=ten"])
    with pytest.raises(netlist.NetlistError):
        netlist.resistors(["xr1 a b vss rppd w=1u"])
