"""Matching of the drawn core, read back from a GDS that layout/core.py draws into a temporary folder."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

import core  # noqa: E402

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
SALICIDE_BLOCK = (28, 0)    # the rppd body with its 0.2 um margin
GROUPS = [*core.LEGS, *core.ARMS, "f", "inj"]


@pytest.fixture(scope="module")
def placed():
    return core.Core().build()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, placed):
    folder = tmp_path_factory.mktemp("core")
    subprocess.run([sys.executable, str(ROOT / "layout/core.py"), "--out", str(folder)], cwd=ROOT, check=True,
                   capture_output=True, timeout=300)
    layout = db.Layout()
    layout.read(str(folder / "core.gds"))
    top = layout.top_cell()
    bodies = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("rppd"):
            box = instance.dbbox()
            bodies[round(box.left + 0.2, 3), round(box.bottom + 0.61, 3)] = instance
    names = {}
    for (row, column), (name, bottom, upper) in placed.units.items():
        origin = (round(core.column_x(column), 3), round(placed.rows[row], 3))
        assert origin in bodies, f"{name} is not drawn at row {row}, column {column}"
        names[origin] = name
    assert len(names) == len(bodies)
    return layout, top, bodies, names


def test_no_metal_over_an_active_body(drawn):
    layout, top, bodies, names = drawn
    metal = db.Region()
    for number, datatype in METALS:
        metal += db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
    block = layout.layer(*SALICIDE_BLOCK)
    covered = []
    for origin, instance in bodies.items():
        if names[origin] == "dummy":
            continue
        body = db.Region(instance.cell.begin_shapes_rec(block)).transformed(instance.trans)
        assert not body.is_empty()
        if not (metal & body).is_empty():
            covered.append(names[origin])
    assert covered == []


@pytest.mark.parametrize("group", GROUPS)
def test_group_centroid_at_array_centre(drawn, group):
    layout, top, bodies, names = drawn
    active = [origin for origin, name in names.items() if name != "dummy"]
    centre = (sum(x for x, y in active) / len(active), sum(y for x, y in active) / len(active))
    members = [origin for origin, name in names.items() if name.startswith(f"xr_{group}_")]
    assert len(members) == {"f": 7, "inj": 9}.get(group, 4 if group in core.ARMS else 8)
    x = sum(x for x, y in members) / len(members)
    y = sum(y for x, y in members) / len(members)
    assert x == pytest.approx(centre[0], abs=0.01)

    # An odd group in two rows sits one unit more in one row than in the other, and no closer
    rows = sorted({y for x, y in active})
    offset = (rows[1] - rows[0]) / 2 / len(members) if len(members) % 2 else 0.0
    assert abs(y - centre[1]) == pytest.approx(offset, abs=0.01)


def test_middle_holds_only_the_centre_dummies(placed):
    middle = {place: unit[0] for place, unit in placed.units.items() if place[0] in (1, 2) and 38 <= place[1] <= 46}
    dummies = sorted(place for place, name in middle.items() if name == "dummy")
    assert dummies == [(1, core.CENTRE), (2, core.CENTRE)]
    assert sum(name.startswith("xr_f_") for name in middle.values()) == 7
    assert sum(name.startswith("xr_inj_") for name in middle.values()) == 9


def test_parallel_units_of_injection_mirror_through_the_centre(placed):
    places = {unit[0]: place for place, unit in placed.units.items()}
    (row, column), (other_row, other_column) = places["xr_inj_a"], places["xr_inj_b"]
    assert (row + other_row, column + other_column) == (core.ROWS - 1, core.COLUMNS - 1)
