import math
from pathlib import Path

import pytest

from measure import noise
from measure.readings import MeasureError

CASES = Path(__file__).parent / "cases"
GROUPS = {"xa": "opamp_a", "xb": "opamp_b", "xcmdiv": "divider", "xcore": "resistors", "xbias": "rest"}


def totals():
    return (CASES / "model_noise_totals.txt").read_text()


def written(generators):
    """A noise2 summary of the given {generator: V}, each under its device, with the total that they add up to."""
    lines = [f"onoise_total = {math.sqrt(sum(value**2 for value in generators.values())):.9e}"]
    for name, value in generators.items():
        lines += [f"onoise_total_{name} = {value:.9e}", f"onoise_total_{name}_idid = {value:.9e}"]
    return "\n".join(lines) + "\n"


GENERATORS = {"n.xdut.xa.xm1.nsg13_lv_pmos": 4e-6, "n.xdut.xb.xm1.nsg13_lv_pmos": 3e-6,
              "n.xdut.xcmdiv.xr1.nr1": 6e-6, "n.xdut.xcore.x4.nr1": 2e-6, "n.xdut.xbias.xm1.nsg13_lv_nmos": 1e-6,
              "rref": 2e-6}


def test_groups_by_instance():
    found = noise.group_shares(totals(), GROUPS, outside="rest")
    assert found["opamp_a"] == pytest.approx(5e-6)
    assert found["opamp_b"] == pytest.approx(5e-6)
    assert found["divider"] == pytest.approx(6e-6)
    assert found["resistors"] == pytest.approx(2e-6)
    assert found["rest"] == pytest.approx(math.sqrt(5) * 1e-6)


def test_groups_follow_the_map_in_both_orders():
    found = noise.group_shares(written(GENERATORS), GROUPS)
    swapped = noise.group_shares(written(GENERATORS), {**GROUPS, "xa": "opamp_b", "xb": "opamp_a"})
    assert (found["opamp_a"], found["opamp_b"]) == pytest.approx((4e-6, 3e-6))
    assert (swapped["opamp_a"], swapped["opamp_b"]) == pytest.approx((3e-6, 4e-6))
    assert found["bench"] == pytest.approx(2e-6)
    assert found["rest"] == pytest.approx(1e-6)


def test_renamed_instance_fails():
    with pytest.raises(MeasureError, match="xamp"):
        noise.group_shares(totals().replace(".xa.", ".xamp."), GROUPS)


def test_group_without_noise_fails():
    with pytest.raises(MeasureError, match="opamp_b"):
        noise.group_shares(written({**GENERATORS, "n.xdut.xb.xm1.nsg13_lv_pmos": 0.0}), GROUPS)
    with pytest.raises(MeasureError, match="divider"):
        noise.group_shares(written({name: value for name, value in GENERATORS.items() if "xcmdiv" not in name}), GROUPS)
    with pytest.raises(MeasureError, match="spare"):
        noise.group_shares(totals(), {**GROUPS, "xspare": "spare"})
    with pytest.raises(MeasureError):
        noise.group_shares(totals(), {})


def test_only_required_groups_must_make_noise():
    quiet = {**GENERATORS, "n.xdut.xbias.xm1.nsg13_lv_nmos": 0.0}
    found = noise.group_shares(written(quiet), GROUPS, required=["opamp_a", "opamp_b", "divider", "resistors"])
    assert found["rest"] == 0.0 and found["divider"] == pytest.approx(6e-6)
    with pytest.raises(MeasureError, match="rest"):
        noise.group_shares(written(quiet), GROUPS)
    with pytest.raises(MeasureError, match="spare"):
        noise.group_shares(written(quiet), GROUPS, required=["spare"])


def test_garbled_totals_fail():
    with pytest.raises(MeasureError):
        noise.group_shares(totals().replace("= 6.0000000e-06", "= nan"), GROUPS)
    with pytest.raises(MeasureError):
        noise.group_shares(totals().replace("onoise_total = 9.7467943e-06\n", ""), GROUPS)
    with pytest.raises(MeasureError):
        noise.group_shares("", GROUPS)


def test_block_shares_stay_by_name():
    found = noise.block_shares(totals())
    assert found["opamp_a"] == pytest.approx(5e-6)
    assert found["core"] == pytest.approx(2e-6)
    assert found["bench"] == pytest.approx(2e-6)
