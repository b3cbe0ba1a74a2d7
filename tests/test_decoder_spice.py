import os
from pathlib import Path

import pytest

from flow import netlist_to_spice
from flow.netlist import NetlistError, parse
from flow.netlist_to_spice import cell_pins, convert

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = (CASES / "logic_small.v").read_text()
CELLS = cell_pins((CASES / "logic_cells.spice").read_text())


def spice_of(text):
    return convert(parse(text), CELLS, "tests/cases/logic_small.v")


def test_known_netlist_gives_known_spice():
    assert spice_of(SMALL) == (CASES / "logic_small.spice").read_text()


def test_pin_order_follows_the_library():
    # and2_1 is X A B in the library, written .X .A .B in the netlist and .B .A .X here
    swapped = SMALL.replace(".X(\\net[1] ),\n    .A(en),\n    .B(d[1]));", ".B(d[1]),\n    .A(en),\n    .X(\\net[1] ));")
    assert swapped != SMALL
    assert spice_of(swapped) == spice_of(SMALL)


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="sg13g2_nand4_1"):
        spice_of(SMALL.replace("sg13g2_nor2_1 _2_", "sg13g2_nand4_1 _2_"))


def test_garbled_line_fails():
    with pytest.raises(NetlistError):
        spice_of(SMALL.replace(" sg13g2_nor2_1 _2_ (.A(_0_),", " sg13g2_nor2_1 _2_ (.A(_0_) .C"))
    with pytest.raises(NetlistError, match="assign"):
        spice_of(SMALL.replace(" sg13g2_fill_2 FILLER_0_0 ();", " assign y[0] = d[0];"))
    with pytest.raises(NetlistError, match="one module"):
        spice_of(SMALL.replace("endmodule", ""))


def test_open_pin_and_constant_fail():
    with pytest.raises(NetlistError, match="pin B of _2_"):
        spice_of(SMALL.replace(".B(d[0]),", ".B(),"))
    with pytest.raises(NetlistError, match="tie cell"):
        spice_of(SMALL.replace(".B(d[0]),", ".B(1'b0),"))


def test_colliding_names_fail():
    with pytest.raises(NetlistError, match="both become"):
        spice_of(SMALL.replace(" wire _0_;", " wire d_0;").replace("_0_", "d_0"))


def test_main_writes_nothing_on_error(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.v"
    garbled.write_text(SMALL.replace("endmodule", ""))
    output = tmp_path / "decoder.spice"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    assert netlist_to_spice.main([str(garbled), "-o", str(output)]) == 1
    assert not output.exists()


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(NetlistError, match="missing"):
        netlist_to_spice.kit_spice()


def test_decoder_spice_is_current(tmp_path, monkeypatch):
    output = tmp_path / "decoder.spice"
    monkeypatch.chdir(ROOT)
    assert netlist_to_spice.main(["flow/decoder_routed.v", "-o", str(output)]) == 0
    assert output.read_text() == (ROOT / "spice" / "decoder.spice").read_text()
