"""Block simulations that feed the model: ngspice decks written into the run folder, run and read back."""

import math
import re
import subprocess
from pathlib import Path

import numpy

from measure import noise as noise_shares
from measure.readings import MeasureError, figures

from . import netlist
from .noise import GROUPS

ROOT = Path(__file__).resolve().parent.parent
UNITS_PER_SIZE = 200
OPAMPS = 16
SPREAD_BIAS = {"core": 0.075, "divider": 0.02}   # volts across a unit, about as in the circuit
LEG_SWITCH = ("leg_u1", "vg", "sum_u1")

# Code 0 steers every leg but the termination, which carries 1/1024 of the ladder current, into VG
LOW_END_SHARE = 1023 / 1024
CURRENT_RANGE = (1e-6, 1e-3)
COMMON_RANGE = (0.1, 0.5)


class BlockError(Exception):
    """A block simulation failed, or its log lacks a figure."""


def mismatch_header(text):
    """The header with every library section that has a _mismatch variant switched to it.

    At a corner run without samples signoff names the nominal sections. The spread decks
    take the same corner's mismatch sections instead, so that the sigma is simulated at
    every corner and not only at typical. Sections that already end in _mismatch stay.
    """
    lines, switched = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            path, section = words[1], words[2]
            if section.lower().endswith("_mismatch"):
                switched.add(Path(path).name)
            else:
                library = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
                if re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}_mismatch\s*$", library):
                    line = f".lib {path} {section}_mismatch"
                    switched.add(Path(path).name)
        lines.append(line)
    for library in ("cornerMOSlv.lib", "cornerRES.lib"):
        if library not in switched:
            raise BlockError(f"the header names no {library} section with a mismatch variant")
    return "\n".join(lines) + "\n"


def nominal_header(text):
    """The header with every _mismatch library section switched back to its nominal section.

    A mismatch sample's header names the _mismatch sections. The nominal deck takes the
    nominal ones, so that one draw of the opamps does not become the systematic error that
    every model draw shares. Headers of corner runs come back unchanged.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].lower().endswith("_mismatch"):
            section = words[2][: -len("_mismatch")]
            library = Path(words[1]).read_text(errors="replace") if Path(words[1]).is_file() else ""
            if not re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", library):
                raise BlockError(f"{words[1]} has no nominal section {section}")
            line = f".lib {words[1]} {section}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def twigdac_cell():
    """The .subckt twigdac block of spice/twigdac.spice, without the .include lines of its cells."""
    text = (ROOT / "spice/twigdac.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+twigdac\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BlockError("spice/twigdac.spice holds no .subckt twigdac block")
    return match[0]


def top_cell(cells_text, cell_text=None):
    """(the top cell with ammeters, {instance: noise group}).

    The ammeters sit on the core's REF and DUMP ports and on A's output. A is the opamp
    that drives the core's OUT port and B the one that holds its DUMP port, so that the
    groups follow the wiring and not the instance names.
    """
    cell_text = twigdac_cell() if cell_text is None else cell_text
    try:
        lines = netlist.subcircuit(cell_text, "twigdac")
        header = next(line for line in re.sub(r"\n\s*\+", " ", cell_text).splitlines()
                      if line.lower().startswith(".subckt twigdac"))
        core_ports, opamp_ports = netlist.ports(cells_text, "core"), netlist.ports(cells_text, "opamp")
        cores = netlist.instances(lines, "core", core_ports)
        dividers = netlist.instances(lines, "cmdiv", netlist.ports(cells_text, "cmdiv"))
        opamps = netlist.instances(lines, "opamp", opamp_ports)
    except (netlist.NetlistError, StopIteration):
        raise BlockError("the top cell or its cells' ports can't be read") from None
    if len(cores) != 1 or len(dividers) != 1:
        raise BlockError(f"the top cell holds {len(cores)} cores and {len(dividers)} dividers, not one each")
    if not {"ref", "dump", "out"} <= set(core_ports) or "out" not in opamp_ports:
        raise BlockError("the core lacks a ref, dump or out port, or the opamp an out port")
    core, core_nodes = cores[0]
    roles = {}
    for role, port in (("opamp_a", "out"), ("opamp_b", "dump")):
        found = [name for name, nodes in opamps if nodes["out"] == core_nodes[port]]
        if len(found) != 1:
            raise BlockError(f"{len(found)} opamps drive the core's {port} port, not one")
        roles[found[0]] = role
    opamp_a = next(name for name, role in roles.items() if role == "opamp_a")

    groups, metered = {}, []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        groups[name] = {core: "resistors", dividers[0][0]: "divider", **roles}.get(name, "rest")
        renamed = {core: {"ref": "meter_ref", "dump": "meter_dump"}, opamp_a: {"out": "meter_a"}}.get(name)
        if renamed:
            port_names = core_ports if name == core else opamp_ports
            positions = [k for k, word in enumerate(words) if k and "=" not in word][:-1]
            for port, node in renamed.items():
                words[positions[port_names.index(port)]] = node
        metered.append(" ".join(words))
    out_a = dict(opamps)[opamp_a]["out"]
    metered += [f"vmeter_ref {core_nodes['ref']} meter_ref dc 0", f"vmeter_dump meter_dump {core_nodes['dump']} dc 0",
                f"vmeter_a meter_a {out_a} dc 0"]
    return "\n".join([header, *metered, ".ends twigdac"]), groups


def switch_lines(core_lines):
    """The devices of leg u1's switch into VG as drawn, renamed onto the nodes sw_leg, sw_vg and sw_gate."""
    leg, vg, gate = LEG_SWITCH
    names = {leg: "sw_leg", vg: "sw_vg", gate: "sw_gate", "vss": "0"}
    found = []
    for line in core_lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or len(positional) != 5 or not positional[-1].lower().endswith("nmos"):
            continue
        nodes = [node.lower() for node in positional[:4]]
        if {nodes[0], nodes[2]} != {leg, vg}:
            continue
        if any(node not in names for node in nodes):
            raise BlockError(f"the switch of leg u1 reaches an unexpected node: {line!r}")
        renamed = [names[node] for node in nodes]
        found.append(" ".join([f"xsw_{len(found)}", *renamed, positional[-1], *(w for w in words[1:] if "=" in w)]))
    if not found:
        raise BlockError("no switch between leg_u1 and vg in the core's netlist")
    return found


def network_lines(core_lines, networks, names, label):
    """The rppd devices of the networks as drawn, each its own instance.

    Terminals are renamed by names, the inner nodes get label as a prefix, and every body goes to ground.
    """
    reached = set().union(*(set(network.index) | {network.second} for network in networks))
    found = []
    for line in core_lines:
        words = line.split()
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or len(positional) != 4 or positional[-1] != "rppd":
            continue
        first, second = positional[:2]
        if first == second or not {first, second} <= reached:
            continue
        nodes = [names.get(node, f"{label}_{node}") for node in (first, second)]
        found.append(" ".join([f"xr{label}_{len(found)}", *nodes, "0", "rppd", *(word for word in words[1:] if "=" in word)]))
    if not found:
        raise BlockError("no rppd device of R_F or R_INJ in the core's netlist")
    return found


def unit_lines(label, size, volts, count):
    """count rppd units of one size, each its own instance, from a shared top to its own ammeter at 0.25 V."""
    width, length = size
    lines = [f"vtop_{label} top_{label} 0 dc {0.25 + volts}"]
    for k in range(count):
        lines.append(f"xr_{label}_{k} top_{label} bottom_{label}_{k} 0 rppd w={width * 1e6:.6g}u l={length * 1e6:.6g}u b=0 m=1")
        lines.append(f"vam_{label}_{k} bottom_{label}_{k} base 0")
    return lines


def unit_prints(label, volts, count):
    lines = []
    for k in range(count):
        lines.append(f"let value = {volts} / i(vam_{label}_{k})")
        lines.append(f'echo "unit_{label}_{k} = $&value"')
    return lines


def spread_deck(header, netlist_path, sizes, loads, common):
    """Unit resistors of each size and OPAMPS unity-gain opamps, every one its own mismatch draw, in one operating point."""
    lines = ["* model: spread of the unit resistors and of the opamp offset", f".include {header}",
             f".include {netlist_path}", "", "vsupply vdd 0 dc {vdd}", "venable en 0 dc {vdd}",
             "vbase base 0 dc 0.25", f"vin in 0 dc {common:.6g}", ""]
    prints = []
    for label, size in sizes.items():
        lines += [f"* Units of {label}"] + unit_lines(label, size, SPREAD_BIAS[label], UNITS_PER_SIZE) + [""]
        prints += unit_prints(label, SPREAD_BIAS[label], UNITS_PER_SIZE)
    lines.append("* Unity-gain opamps in pairs on one bias block, as A and B are, each loaded as at code 512")
    for k in range(OPAMPS // 2):
        lines.append(f"xbias_{k} ibias_{2 * k} ibias_{2 * k + 1} en vdd 0 bias")
        for j in (2 * k, 2 * k + 1):
            lines.append(f"xopamp_{j} in out_{j} out_{j} ibias_{j} en vdd 0 opamp")
        lines.append(f"iload_{2 * k} out_{2 * k} 0 dc {loads['opamp_a']:.6g}")
        lines.append(f"idump_{2 * k + 1} vdd out_{2 * k + 1} dc {loads['dump']:.6g}")

    # Without a start at the input level, every stepping method missed the operating point at fast
    # with some loads, and the transient fallback took 40 s. The offset check still sees a buffer that
    # does not follow.
    lines += [f".nodeset v(out_{j})={common:.6g}" for j in range(OPAMPS)]
    lines += ["", ".control", "set num_threads=1", "op"] + prints
    for j in range(OPAMPS):
        lines.append(f"let value = v(out_{j}) - v(in)")
        lines.append(f'echo "offset_{j} = $&value"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def nominal_deck(header, netlist_path, sizes, switch, feedback, loads, common):
    """Nominal unit resistors, the leg switch's on-resistance, each opamp's input noise and its errors at both ends of the window.

    feedback maps a label to the core's R_F and R_INJ devices as network_lines gives them,
    between vg_<label>, out_<label> and ground. loads holds the whole DAC's currents, and common its VP.
    """
    lines = ["* model: nominal units, switch on-resistance, opamp input noise and errors", f".include {header}",
             f".include {netlist_path}", "", "vsupply vdd 0 dc {vdd}", "venable en 0 dc {vdd}",
             "vbase base 0 dc 0.25", ""]
    prints = []
    for label, size in sizes.items():
        lines += [f"* A unit of {label}"] + unit_lines(label, size, SPREAD_BIAS[label], 1) + [""]
        prints += unit_prints(label, SPREAD_BIAS[label], 1)
    lines += ["* Leg switch into VG, on, with 1 mV across it",
              f"vsw_vg sw_vg 0 dc {common:.6g}", f"vsw_leg sw_leg 0 dc {common + 1e-3:.6g}", "vsw_gate sw_gate 0 dc {vdd}"]
    lines += switch + [""]
    lines += ["* Opamps A and B as unity-gain buffers on one bias block, loaded as at code 512",
              "xbias ibias_a ibias_b en vdd 0 bias",
              f"vin_a in_a 0 dc {common:.6g} ac 1", "xa in_a out_a out_a ibias_a en vdd 0 opamp", "cload out_a 0 20p",
              f"iload out_a 0 dc {loads['opamp_a']:.6g}",
              f"vin_b in_b 0 dc {common:.6g} ac 1", "xb in_b out_b out_b ibias_b en vdd 0 opamp",
              f"idump vdd out_b dc {loads['dump']:.6g}", ""]
    lines += ["* Opamp A with the core's R_F and R_INJ at both ends of the window",
              "xbias_a ibias_low ibias_high en vdd 0 bias", f"vp_f vp_f 0 dc {common:.6g}"]
    for level, current in (("low", LOW_END_SHARE * loads["ladder"]), ("high", 0.0)):
        lines += [f"xa_{level} vp_f vg_{level} out_{level} ibias_{level} en vdd 0 opamp", *feedback[level],
                  f"rload_{level} out_{level} 0 50k", f"iladder_{level} 0 vg_{level} dc {current:.6g}"]
        prints += [f"let value = v(vg_{level}) - v(vp_f)", f'echo "error_a_{level} = $&value"',
                   f"let value = v(out_{level})", f'echo "error_out_{level} = $&value"']
    lines += ["", "* Opamp B as a buffer sinking none and all of the ladder current",
              "xbias_b ibias_idle ibias_full en vdd 0 bias",
              "xb_idle vp_f out_idle out_idle ibias_idle en vdd 0 opamp",
              "xb_full vp_f out_full out_full ibias_full en vdd 0 opamp",
              f"ifull vdd out_full dc {loads['ladder']:.6g}", ""]
    for level in ("idle", "full"):
        prints += [f"let value = v(out_{level}) - v(vp_f)", f'echo "error_b_{level} = $&value"']
    lines += [".control", "set num_threads=1", "op"] + prints
    lines += ["let value = 1e-3 / -i(vsw_leg)", 'echo "switch_ohm = $&value"',
              "let value = v(out_a) - v(in_a)", 'echo "buffer_a_error = $&value"',
              "let value = v(out_b) - v(in_b)", 'echo "buffer_b_error = $&value"',
              "noise v(out_a) vin_a dec 20 100 100k", "noise v(out_b) vin_b dec 20 100 100k",
              "let value = noise2.inoise_total^2", 'echo "input_noise_a = $&value"',
              "let value = noise4.inoise_total^2", 'echo "input_noise_b = $&value"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_noise_deck(header, netlist_path, cell):
    """The whole DAC at code 512: its operating currents, and its .noise with every generator's total in noise_totals.txt."""
    codes = [0] + ["{vdd}"] * 9   # the pin inverters take the complement: D9 high, the rest low
    lines = ["* model: whole-DAC operating point and output noise from 100 Hz to 100 kHz at code 512",
             f".include {header}", f".include {netlist_path}", cell, f".include {ROOT / 'benches/fixture.spice'}", "",
             "xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en ref out vdd 0 twigdac",
             "vsupply vdd 0 dc {vdd}", "vlogic vdd_logic 0 dc {vdd}", "venable en_in 0 dc 0"]
    lines += [f"vcode{9 - k} d{9 - k}_in 0 dc {level}" for k, level in enumerate(codes)]
    lines += ["", ".control", "set num_threads=1", "op"]
    for name, source in (("ladder", "vmeter_ref"), ("dump", "vmeter_dump"), ("opamp_a", "vmeter_a")):
        lines += [f"let value = i(v.xdut.{source})", f'echo "current_{name} = $&value"']
    lines += ["let value = v(xdut.meter_dump)", 'echo "level_vp = $&value"']
    lines += ["alter vref acmag = 1", "noise v(out) vref dec 20 100 100k 1000", "setplot noise2",
              "let value = onoise_total", 'echo "dac_noise_v = $&value"', "print all > noise_totals.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def common_mode(text):
    """VP of the whole DAC at code 512, in volts."""
    value = read(text, "level_vp", 1)["level_vp"]
    if not COMMON_RANGE[0] < value < COMMON_RANGE[1]:
        raise BlockError(f"the whole DAC's VP sits at {value:.3g} V, out of range")
    return value


def currents(text):
    """{ladder, dump, opamp_a}: the current into the core's REF port, out of its DUMP port into B, and out of A, in amperes."""
    found = {name[len("current_"):]: value for name, value in read(text, "current_", 3).items()}
    if set(found) != {"ladder", "dump", "opamp_a"}:
        raise BlockError(f"the currents read are {sorted(found)}, not ladder, dump and opamp_a")
    low, high = CURRENT_RANGE
    if not all(low < value < high for value in found.values()) or found["dump"] >= found["ladder"]:
        raise BlockError("the whole DAC's currents are out of range: "
                         + ", ".join(f"{name} {value:.3g} A" for name, value in found.items()))
    return found


def run(folder, name, deck):
    """Writes and runs one deck; returns its log. Any ngspice error or a transient operating point fails."""
    deck_path = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice stopped with status {result.returncode} on {deck_path.name}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.I) or "transient op started" in line.lower():
            raise BlockError(f"{log_path.name}: {line.strip()}")
    return text


def read(text, prefix, count=None):
    """{name: value} of the lines 'prefix... = number'; count of them if given."""
    try:
        found = figures(text, prefix)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    if not found or (count is not None and len(found) != count):
        raise BlockError(f"expected {count or 'some'} lines '{prefix}... = number', found {len(found)}")
    return found


def spreads(text, labels):
    """{label: (mean ohms, relative sigma)} of the units, and the offsets in volts of the A-like and B-like opamps."""
    units = {}
    for label in labels:
        ohms = numpy.array(list(read(text, f"unit_{label}_", UNITS_PER_SIZE).values()))
        if numpy.any(ohms <= 0):
            raise BlockError(f"a unit of {label} reads a negative resistance")
        units[label] = (float(ohms.mean()), float(ohms.std(ddof=1) / ohms.mean()))
    found = read(text, "offset_", OPAMPS)
    names = [f"offset_{j}" for j in range(OPAMPS)]
    if set(found) != set(names):
        raise BlockError(f"the offsets are not offset_0 to offset_{OPAMPS - 1}")
    offsets = numpy.array([found[name] for name in names])
    if numpy.any(numpy.abs(offsets) > 0.05):
        raise BlockError(f"an opamp buffer is off by {numpy.abs(offsets).max():.3g} V, so it did not settle")
    return units, offsets[0::2], offsets[1::2]


def offset_spread(first, second):
    """(mean of each group, sigma pooled about the group means)."""
    first, second = numpy.asarray(first), numpy.asarray(second)
    squares = numpy.sum((first - first.mean()) ** 2) + numpy.sum((second - second.mean()) ** 2)
    return float(first.mean()), float(second.mean()), float(numpy.sqrt(squares / (len(first) + len(second) - 2)))


def nominal(text, labels):
    """Nominal unit ohms, switch ohms, and the opamps' band-integrated input noise in V^2."""
    values = {label: read(text, f"unit_{label}_", 1)[f"unit_{label}_0"] for label in labels}
    found = read(text, "switch_ohm", 1) | read(text, "buffer_", 2) | read(text, "input_noise_", 2)
    for name in ("buffer_a_error", "buffer_b_error"):
        if abs(found[name]) > 0.05:
            raise BlockError(f"{name} = {found[name]:.3g} V: the noise buffers are not at their operating point")
    if not 0 < found["switch_ohm"] < 1e4 or min(values.values()) <= 0:
        raise BlockError("a unit or the switch reads a resistance out of range")
    return values, found["switch_ohm"], found["input_noise_a"], found["input_noise_b"]


def opamp_errors(text, ladder):
    """(offset_a, slope_a, offset_b, resistance_b) of the straight lines through the nominal deck's two points each.

    VG - DUMP = offset_a + slope_a V_OUT, and DUMP - VCMF = offset_b + resistance_b I_sink.
    """
    found = read(text, "error_", 6)
    low, high = found["error_out_low"], found["error_out_high"]
    if not (0.1 < low < 0.35 and 0.75 < high < 1.0):
        raise BlockError(f"opamp A in feedback gave OUT at {low:.3g} V and {high:.3g} V, not near 0.19 V and 0.90 V")
    errors = [found[name] for name in ("error_a_low", "error_a_high", "error_b_idle", "error_b_full")]
    if max(abs(value) for value in errors) > 0.02:
        raise BlockError("an opamp's input error exceeds 20 mV, so it is not at its operating point")
    slope_a = (found["error_a_high"] - found["error_a_low"]) / (high - low)
    offset_a = found["error_a_low"] - slope_a * low
    if not CURRENT_RANGE[0] < ladder < CURRENT_RANGE[1]:
        raise BlockError(f"a ladder current of {ladder!r} A is out of range")
    resistance_b = (found["error_b_full"] - found["error_b_idle"]) / ladder
    return offset_a, slope_a, found["error_b_idle"], resistance_b


def dac_noise(text, folder, groups):
    """(total V rms, {group: V rms}) of the whole DAC, its generators grouped by instance as top_cell gives them."""
    total = read(text, "dac_noise_v", 1)["dac_noise_v"]
    path = Path(folder) / "noise_totals.txt"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    missing = set(GROUPS) - set(groups.values())
    if missing:
        raise BlockError(f"no instance of group {', '.join(sorted(missing))}")
    try:
        found = noise_shares.group_shares(path.read_text(errors="replace"), groups, outside="rest", required=GROUPS)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    summed = math.sqrt(sum(value**2 for value in found.values()))
    if not total > 0 or abs(summed - total) > 0.01 * total:
        raise BlockError(f"the groups add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, found


def netlist_cells(text):
    """The rppd devices of the core and of the divider, and the core's instance lines."""
    try:
        core = netlist.subcircuit(text, "core")
        divider = netlist.subcircuit(text, "cmdiv")
        return netlist.resistors(core), netlist.resistors(divider), core
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None
