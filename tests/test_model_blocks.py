import math
import shutil
from pathlib import Path

import pytest

from model import bench, blocks

CASES = Path(__file__).parent / "cases"


def kit(folder):
    for name, sections in [("cornerMOSlv.lib", ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch"]),
                           ("cornerRES.lib", ["res_typ", "res_typ_mismatch", "res_wcs", "res_wcs_mismatch"]),
                           ("cornerDIO.lib", ["dio_tt", "dio_ss"])]:
        (folder / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections))
    return folder


def test_header_takes_the_same_corner_with_mismatch(tmp_path):
    kit(tmp_path)
    header = "\n".join(["* slow", f".lib {tmp_path}/cornerMOSlv.lib mos_ss", f".lib {tmp_path}/cornerRES.lib res_wcs",
                        f".lib {tmp_path}/cornerDIO.lib dio_ss", ".temp 125"])
    lines = blocks.mismatch_header(header).splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert lines[2].endswith("cornerRES.lib res_wcs_mismatch")
    assert lines[3].endswith("cornerDIO.lib dio_ss")
    assert lines[4] == ".temp 125"


def test_header_of_a_mismatch_sample_stays(tmp_path):
    kit(tmp_path)
    header = f".lib {tmp_path}/cornerMOSlv.lib mos_tt_mismatch\n.lib {tmp_path}/cornerRES.lib res_typ_mismatch\n"
    assert blocks.mismatch_header(header) == header


def test_header_without_the_kit_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(f".lib {tmp_path}/nokit/cornerMOSlv.lib mos_tt\n.lib {tmp_path}/nokit/cornerRES.lib res_typ\n")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header("* no libraries\n")


def test_nominal_header_of_a_mismatch_sample(tmp_path):
    kit(tmp_path)
    header = "\n".join([f".lib {tmp_path}/cornerMOSlv.lib mos_tt_mismatch", f".lib {tmp_path}/cornerRES.lib res_typ_mismatch",
                        f".lib {tmp_path}/cornerDIO.lib dio_tt", ".temp 27"])
    lines = blocks.nominal_header(header).splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_tt")
    assert lines[1].endswith("cornerRES.lib res_typ")
    assert lines[2:] == [f".lib {tmp_path}/cornerDIO.lib dio_tt", ".temp 27"]


def test_nominal_header_of_a_corner_stays(tmp_path):
    kit(tmp_path)
    header = f".lib {tmp_path}/cornerMOSlv.lib mos_ss\n.lib {tmp_path}/cornerRES.lib res_wcs\n"
    assert blocks.nominal_header(header) == header


def test_nominal_header_without_the_section_fails(tmp_path):
    kit(tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.nominal_header(f".lib {tmp_path}/cornerMOSlv.lib mos_ff_mismatch\n")


def spread_log(ohms=1000.0, step=2.0, offsets=None, drop=None):
    lines = []
    for label in ("core", "divider"):
        for k in range(blocks.UNITS_PER_SIZE):
            if (label, k) != drop:
                lines.append(f"unit_{label}_{k} = {ohms + (step if k % 2 else -step):.6e}")
    if offsets is None:
        offsets = [1e-3 + 2e-4 * (-1) ** (j // 2) if j % 2 == 0 else -5e-4 + 1e-4 * (-1) ** (j // 2) for j in range(blocks.OPAMPS)]
    lines += [f"offset_{j} = {value:.6e}" for j, value in enumerate(offsets)]
    return "\n".join(lines) + "\n"


def test_spreads_read_units_and_offsets():
    units, first, second = blocks.spreads(spread_log(), ["core", "divider"])
    mean, sigma = units["core"]
    assert mean == pytest.approx(1000.0)
    assert sigma == pytest.approx(2.0 * math.sqrt(200 / 199) / 1000.0, rel=1e-9)
    assert len(first) == len(second) == blocks.OPAMPS // 2
    offset_a, offset_b, spread = blocks.offset_spread(first, second)
    assert offset_a == pytest.approx(1e-3)
    assert offset_b == pytest.approx(-5e-4)
    assert spread == pytest.approx(math.sqrt((8 * 4e-8 + 8 * 1e-8) / 14), rel=1e-9)


def test_offset_spread_in_both_orders():
    wide, narrow = [0.0, 2e-3, 0.0, 2e-3], [1e-3, 1.2e-3, 1e-3, 1.2e-3]
    assert blocks.offset_spread(wide, narrow)[2] == pytest.approx(blocks.offset_spread(narrow, wide)[2])
    assert blocks.offset_spread(wide, narrow)[:2] == pytest.approx((1e-3, 1.1e-3))


def test_spreads_with_a_missing_unit_fail():
    with pytest.raises(blocks.BlockError):
        blocks.spreads(spread_log(drop=("divider", 17)), ["core", "divider"])


def test_spreads_with_garbled_values_fail():
    with pytest.raises(blocks.BlockError):
        blocks.spreads(spread_log().replace("unit_core_3 = ", "unit_core_3 = nan "), ["core", "divider"])
    with pytest.raises(blocks.BlockError):
        blocks.spreads(spread_log(offsets=[0.3] * blocks.OPAMPS), ["core", "divider"])
    with pytest.raises(blocks.BlockError):
        blocks.spreads(spread_log().replace("offset_5", "offset_x"), ["core", "divider"])


NOMINAL = """unit_core_0 = 2.0e4
unit_divider_0 = 886.5
switch_ohm = 50.2
buffer_a_error = 1.8e-4
buffer_b_error = 5.7e-4
input_noise_a = 2.85e-11
input_noise_b = 2.86e-11
"""


def test_nominal_log_is_read():
    units, switch, noise_a, noise_b = blocks.nominal(NOMINAL, ["core", "divider"])
    assert units == {"core": 2.0e4, "divider": 886.5}
    assert (switch, noise_a, noise_b) == (50.2, 2.85e-11, 2.86e-11)


@pytest.mark.parametrize("change", [("input_noise_b = 2.86e-11\n", ""), ("2.86e-11", "nan"), ("1.8e-4", "0.3"),
                                    ("switch_ohm = 50.2", "switch_ohm = -3")])
def test_nominal_log_without_its_figure_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.nominal(NOMINAL.replace(*change), ["core", "divider"])


NOISE_GROUPS = {"xa": "opamp_a", "xb": "opamp_b", "xcmdiv": "divider", "xcore": "resistors", "xbias": "rest"}


def test_whole_dac_noise_is_grouped(tmp_path):
    shutil.copy(CASES / "model_noise_totals.txt", tmp_path / "noise_totals.txt")
    total, groups = blocks.dac_noise("dac_noise_v = 9.7467943e-06\n", tmp_path, NOISE_GROUPS)
    assert total == pytest.approx(9.7467943e-06)
    assert groups["opamp_a"] == pytest.approx(5e-6)
    assert groups["opamp_b"] == pytest.approx(5e-6)
    assert groups["divider"] == pytest.approx(6e-6)
    assert groups["resistors"] == pytest.approx(2e-6)
    assert groups["rest"] == pytest.approx(math.sqrt(5) * 1e-6)


def test_whole_dac_noise_without_its_files_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.dac_noise("dac_noise_v = 9.7467943e-06\n", tmp_path, NOISE_GROUPS)
    shutil.copy(CASES / "model_noise_totals.txt", tmp_path / "noise_totals.txt")
    with pytest.raises(blocks.BlockError):
        blocks.dac_noise("no figure here\n", tmp_path, NOISE_GROUPS)
    with pytest.raises(blocks.BlockError):
        blocks.dac_noise("dac_noise_v = 2e-05\n", tmp_path, NOISE_GROUPS)


@pytest.mark.parametrize("groups", [{**NOISE_GROUPS, "xb": "opamp_a"}, {**NOISE_GROUPS, "xcmdiv": "rest"},
                                    {name: group for name, group in NOISE_GROUPS.items() if name != "xa"}])
def test_whole_dac_noise_with_a_group_missing_fails(tmp_path, groups):
    shutil.copy(CASES / "model_noise_totals.txt", tmp_path / "noise_totals.txt")
    with pytest.raises(blocks.BlockError):
        blocks.dac_noise("dac_noise_v = 9.7467943e-06\n", tmp_path, groups)


def test_whole_dac_noise_of_a_renamed_instance_fails(tmp_path):
    (tmp_path / "noise_totals.txt").write_text((CASES / "model_noise_totals.txt").read_text().replace(".xb.", ".xbuffer."))
    with pytest.raises(blocks.BlockError, match="xbuffer"):
        blocks.dac_noise("dac_noise_v = 9.7467943e-06\n", tmp_path, NOISE_GROUPS)


CORE = ["xr_u1_8 u1_7 leg_u1 vss rppd w=1u l=77.575u b=0 m=1",
        "X13 vg sum_u1 leg_u1 vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        "X14 leg_u1 sum_u1 vg vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        "X15 leg_u1 dump_u1 dump vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0"]


def test_switch_is_copied_as_drawn():
    lines = blocks.switch_lines(CORE)
    assert lines == ["xsw_0 sw_vg sw_gate sw_leg 0 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
                     "xsw_1 sw_leg sw_gate sw_vg 0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0"]


def test_missing_or_miswired_switch_fails():
    with pytest.raises(blocks.BlockError):
        blocks.switch_lines([CORE[0], CORE[3]])
    with pytest.raises(blocks.BlockError):
        blocks.switch_lines([CORE[1].replace("sum_u1", "sum_u2")])


def test_top_cell_without_its_includes():
    cell = blocks.twigdac_cell()
    assert cell.lower().startswith(".subckt twigdac ")
    assert cell.lower().rstrip().split("\n")[-1].startswith(".ends")
    assert ".include" not in cell.lower()


def test_deck_errors_fail(tmp_path):
    good = "* model test\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet value = i(v1)\necho \"current = $&value\"\n.endc\n.end\n"
    assert blocks.read(blocks.run(tmp_path, "good", good), "current", 1)["current"] == pytest.approx(-1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.run(tmp_path, "bad", good.replace("r1 a 0 1k", "x1 a 0 nokit_resistor"))


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_with_a_netlist_lacking_the_core_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_networks.spice").read_text())
    (tmp_path / "header.spice").write_text("* typical\n")
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_TEMP", 27), ("SIGNOFF_VREF", 0.9)]:
        monkeypatch.setenv(name, str(value))
    assert bench.main() == 1
    assert "core" in capsys.readouterr().err
    assert not (tmp_path / "model.json").exists()


ERRORS = """error_a_low = 5.5e-4
error_out_low = 0.19
error_a_high = -3.5e-4
error_out_high = 0.90
error_b_idle = 6.4e-4
error_b_full = 9.0e-4
"""


def test_opamp_errors_are_straight_lines():
    offset_a, slope_a, offset_b, resistance_b = blocks.opamp_errors(ERRORS, 32.5e-6)
    assert slope_a == pytest.approx(-9e-4 / 0.71)
    assert offset_a + slope_a * 0.19 == pytest.approx(5.5e-4)
    assert offset_b == pytest.approx(6.4e-4)
    assert resistance_b == pytest.approx(8.0)


@pytest.mark.parametrize("change", [("error_b_full = 9.0e-4\n", ""), ("0.90", "0.45"), ("5.5e-4", "0.2"),
                                    ("6.4e-4", "nan")])
def test_opamp_errors_without_their_operating_point_fail(change):
    with pytest.raises(blocks.BlockError):
        blocks.opamp_errors(ERRORS.replace(*change), 32.5e-6)


@pytest.mark.parametrize("ladder", [0.0, -3e-5, float("nan"), 1.0])
def test_opamp_errors_without_a_ladder_current_fail(ladder):
    with pytest.raises(blocks.BlockError):
        blocks.opamp_errors(ERRORS, ladder)


TOP = (CASES / "model_twigdac.spice").read_text()


def test_top_cell_groups_follow_the_wiring():
    cell, groups = blocks.top_cell(TOP, TOP)
    assert groups == {"xdrivers": "rest", "xbuffer": "opamp_b", "xcore": "resistors", "xoutput": "opamp_a",
                      "xbias": "rest", "xcmdiv": "divider", "xwire_vg": "rest"}
    lines = cell.splitlines()
    assert lines[0] == ".subckt twigdac d0 en ref out vdd vss" and lines[-1] == ".ends twigdac"
    assert "xcore meter_ref vg meter_dump out vss sum_u1 dump_u1 term core" in lines
    assert "xoutput vp vg meter_a ibias_a en vdd vss opamp" in lines
    assert "xbuffer vcmf vp vp ibias_b en vdd vss opamp" in lines
    assert lines[-4:-1] == ["vmeter_ref ref meter_ref dc 0", "vmeter_dump meter_dump vp dc 0", "vmeter_a meter_a out dc 0"]


def test_top_cell_of_the_project():
    cell, groups = blocks.top_cell((Path(blocks.ROOT) / "spice/core.spice").read_text()
                                   + (Path(blocks.ROOT) / "spice/opamp.spice").read_text()
                                   + (Path(blocks.ROOT) / "spice/cmdiv.spice").read_text())
    assert {name for name, group in groups.items() if group != "rest"} == {"xa", "xb", "xcore", "xcmdiv"}
    assert (groups["xa"], groups["xb"]) == ("opamp_a", "opamp_b")


@pytest.mark.parametrize("change", [("xoutput vp vg out", "xoutput vp vg out2"), ("xbuffer vcmf vp vp", "xbuffer vcmf vp vq"),
                                    ("xcmdiv ref vcmf vss cmdiv", "xcmdiv ref vcmf vss divider"),
                                    ("xbias ibias_a", "xcore2 ref vg vp out vss sum_u1 dump_u1 term core\nxbias ibias_a"),
                                    ("xoutput vp vg out ibias_a", "xoutput vp vg out"),
                                    (".subckt core ref vg dump", ".subckt core ref vg sink")])
def test_top_cell_without_its_blocks_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.top_cell(TOP.replace(*change), TOP.replace(*change))


CURRENTS = "current_ladder = 2.98e-05\ncurrent_dump = 1.50e-05\ncurrent_opamp_a = 2.33e-05\n"


def test_currents_are_read():
    assert blocks.currents(CURRENTS) == {"ladder": 2.98e-05, "dump": 1.50e-05, "opamp_a": 2.33e-05}


@pytest.mark.parametrize("change", [("current_dump = 1.50e-05\n", ""), ("1.50e-05", "nan"), ("2.33e-05", "-2.33e-05"),
                                    ("1.50e-05", "3.0e-05"), ("2.98e-05", "2.98e-02"), ("current_opamp_a", "current_opamp_b")])
def test_currents_garbled_or_out_of_range_fail(change):
    with pytest.raises(blocks.BlockError):
        blocks.currents(CURRENTS.replace(*change))


def test_decks_take_the_run_operating_point():
    loads = {"ladder": 31.7e-6, "dump": 17.3e-6, "opamp_a": 26.1e-6}
    feedback = {level: [f"xrf_{level} vg_{level} out_{level} 0 rppd w=1u l=77.575u b=0"] for level in ("low", "high")}
    deck = blocks.nominal_deck("header.spice", "cells.spice", {"core": (1e-6, 77.575e-6)}, ["xsw_0 sw_vg sw_gate sw_leg 0 n"],
                               feedback, loads, 0.2531)
    assert "iload out_a 0 dc 2.61e-05" in deck and "idump vdd out_b dc 1.73e-05" in deck
    assert f"iladder_low 0 vg_low dc {31.7e-6 * 1023 / 1024:.6g}" in deck and "iladder_high 0 vg_high dc 0" in deck
    assert "ifull vdd out_full dc 3.17e-05" in deck
    assert "xrf_low vg_low out_low 0 rppd" in deck and "xrf_high vg_high out_high 0 rppd" in deck
    assert "vin_a in_a 0 dc 0.2531 ac 1" in deck and "vp_f vp_f 0 dc 0.2531" in deck and "vsw_leg sw_leg 0 dc 0.2541" in deck
    spread = blocks.spread_deck("header.spice", "cells.spice", {"core": (1e-6, 77.575e-6)}, loads, 0.2531)
    assert spread.count("dc 2.61e-05") == spread.count("dc 1.73e-05") == blocks.OPAMPS // 2
    assert "vin in 0 dc 0.2531" in spread and spread.count("=0.2531") == blocks.OPAMPS
    for value in ("29.6", "23e-06", "15e-06", "24000", "9230"):
        assert value not in deck and value not in spread


@pytest.mark.parametrize("log, expected", [("level_vp = 0.2506\n", 0.2506), ("level_vp = 0.31\n", 0.31)])
def test_common_mode_is_read(log, expected):
    assert blocks.common_mode(log) == expected


@pytest.mark.parametrize("log", ["", "level_vp = nan\n", "level_vp = 0.9\n", "level_vp = 0.01\n", "level_vp = 0.25 V\n"])
def test_common_mode_missing_or_out_of_range_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.common_mode(log)


CORE_NETWORKS = """.subckt core ref vg dump out vss
x1 vg f_1 vss rppd l=77.575u w=1u b=0
x2 f_1 out vss rppd l=77.575u w=1u b=0
x3 out f_1 vss rppd l=77.575u w=1u b=0
x4 vg vss vss rppd l=77.575u w=1u b=0
x5 vg inj_1 vss rppd l=77.575u w=1u b=0
x6 inj_1 vss vss rppd l=77.575u w=1u b=0
x7 ref u1_1 vss rppd l=77.575u w=1u b=0
x8 u1_1 leg_u1 vss rppd l=77.575u w=1u b=0
x9 leg_u1 sum_u1 vg vss sg13_lv_nmos w=5u l=0.13u
x10 vg dump_u1 vg vss sg13_lv_nmos w=5u l=0.13u
x11 vss vss vss rppd l=77.575u w=1u b=0
.ends core
"""


def test_feedback_and_injection_are_copied_as_drawn():
    from model import netlist
    lines = netlist.subcircuit(CORE_NETWORKS, "core")
    devices = netlist.resistors(lines)
    networks = [netlist.Network(devices, "vg", "out"), netlist.Network(devices, "vg", "vss")]
    copied = blocks.network_lines(lines, networks, {"vg": "vg_low", "out": "out_low", "vss": "0"}, "low")
    assert copied == ["xrlow_0 vg_low low_f_1 0 rppd l=77.575u w=1u b=0", "xrlow_1 low_f_1 out_low 0 rppd l=77.575u w=1u b=0",
                      "xrlow_2 out_low low_f_1 0 rppd l=77.575u w=1u b=0", "xrlow_3 vg_low 0 0 rppd l=77.575u w=1u b=0",
                      "xrlow_4 vg_low low_inj_1 0 rppd l=77.575u w=1u b=0", "xrlow_5 low_inj_1 0 0 rppd l=77.575u w=1u b=0"]
    with pytest.raises(blocks.BlockError):
        blocks.network_lines(lines[6:], networks, {}, "low")


def test_dummy_gates_on_vg_leave_the_switch():
    from model import netlist
    lines = netlist.subcircuit(CORE_NETWORKS, "core")
    assert blocks.switch_lines(lines) == ["xsw_0 sw_leg sw_gate sw_vg 0 sg13_lv_nmos w=5u l=0.13u"]


TRANSISTOR_GROUPS = {"opamp_a": 22.9e-6, "opamp_b": 22.4e-6, "divider": 15.6e-6, "resistors": 13.2e-6, "rest": 1.1e-6}


@pytest.mark.parametrize("change", [{"divider": None}, {"resistors": 0.0}, {"opamp_b": float("nan")}, {"opamp_a": None}])
def test_bench_with_a_dead_or_missing_group_prints_no_figure(tmp_path, monkeypatch, capsys, change):
    from test_model_dac import inputs
    groups = {name: value for name, value in {**TRANSISTOR_GROUPS, **change}.items() if value is not None}
    loads = {"ladder": 29.8e-6, "dump": 15.0e-6, "opamp_a": 23.3e-6, "common": 0.2506}
    monkeypatch.setattr(bench, "simulate", lambda env: (inputs(), (886.0, 0.0046), 38e-6, groups, loads))
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_TEMP", 27), ("SIGNOFF_VREF", 0.9)]:
        monkeypatch.setenv(name, str(value))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "group" in err
    assert not (tmp_path / "model.json").exists()


def test_model_groups_against_their_own_transistor_groups():
    from test_model_dac import inputs
    groups, _ = bench.dac.output_noise(inputs(), bench.CODE)
    errors = bench.noise.group_errors(groups, {**groups, "divider": groups["divider"] * 2})
    assert errors["divider"] == pytest.approx(6.0206, rel=1e-4)
    assert errors["opamp_a"] == errors["opamp_b"] == errors["resistors"] == 0.0
