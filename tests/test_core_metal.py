"""Series metal of the core's resistors: the network solve and the figure built on it."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import core  # noqa: E402


def test_series_and_parallel():
    assert core.resistance([("a", "m", 100.0), ("m", "b", 200.0)], "a", "b") == pytest.approx(300.0)
    assert core.resistance([("a", "b", 100.0), ("a", "b", 300.0)], "a", "b") == pytest.approx(75.0)


def test_bridge_in_both_directions():
    # Without the 1 Ohm across the middle the two branches give 1.5 Ohm
    bridge = [("a", "c", 1.0), ("a", "d", 2.0), ("c", "b", 2.0), ("d", "b", 1.0), ("c", "d", 1.0)]
    assert core.resistance(bridge, "a", "b") == pytest.approx(1.4)
    assert core.resistance(bridge, "b", "a") == pytest.approx(1.4)


def test_zero_ohm_joins_nodes():
    assert core.resistance([("a", "m", 0.0), ("m", "b", 50.0), ("a", "b", 50.0)], "a", "b") == pytest.approx(25.0)
    assert core.resistance([("a", "b", 0.0)], "a", "b") == 0.0


def test_open_or_negative_network_fails():
    with pytest.raises(ValueError):
        core.resistance([("a", "m", 10.0), ("n", "b", 10.0)], "a", "b")
    with pytest.raises(ValueError):
        core.resistance([("a", "b", -10.0)], "a", "b")


def two_units():
    """Two units in series between pins p and r: 3 Ohm to the first, 4 Ohm between them and 5 Ohm to r."""
    drawn = core.Core.__new__(core.Core)
    drawn.units = {(1, 5): ("xr_a_1", "p", "q"), (2, 5): ("xr_a_2", "q", "r"), (1, 6): ("dummy", "vss", "vss")}
    drawn.edges = [("pin_p", ("head", 1, 5, 0), 3.0, "p"), (("head", 1, 5, 1), ("head", 2, 5, 0), 4.0, "q"),
                   (("head", 2, 5, 1), "pin_r", 5.0, "r"), ("pin_r", ("head", 1, 6, 0), 1.0, "vss")]
    return drawn


def test_metal_in_series_with_units():
    drawn = two_units()
    assert drawn.metal(["xr_a_1", "xr_a_2"], "pin_p", "pin_r") == pytest.approx(12.0, abs=1e-6)
    assert drawn.metal(["xr_a_1", "xr_a_2"], "pin_r", "pin_p", ideal={"r"}) == pytest.approx(7.0, abs=1e-6)


def test_metal_without_a_unit_fails():
    with pytest.raises(ValueError):
        two_units().metal(["xr_a_1"], "pin_p", "pin_r")
