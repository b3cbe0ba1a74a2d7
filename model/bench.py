"""Command bench of the model: block simulations at this run's corner, the whole DAC's noise, then the model."""

import json
import math
import os
import resource
import sys
from collections import Counter
from pathlib import Path

import numpy

from . import blocks, dac, netlist, noise, transfer
from .blocks import BlockError

CODE = 512


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"unset: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VREF"):
        values[name] = float(values[name])
        if not math.isfinite(values[name]):
            raise BlockError(f"{name} is not a number")
    return values


def most_common_size(devices, cell):
    if not devices:
        raise BlockError(f"no rppd unit in {cell}")
    return Counter(netlist.sizes([device])[0] for device in devices).most_common(1)[0][0]


def network(devices, first, second):
    try:
        return netlist.Network(devices, first, second)
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None


def part(network, size, ohms, sigma):
    try:
        values = network.ohms({size: ohms})
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None
    return dac.Part(network, values, numpy.full(len(values), sigma))


def simulate(env):
    folder = Path(env["SIGNOFF_DIR"])
    cells_text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    core_devices, divider_devices, core_lines = blocks.netlist_cells(cells_text)
    sizes = {"core": most_common_size(core_devices, "core"), "divider": most_common_size(divider_devices, "cmdiv")}
    networks = {"feedback": network(core_devices, "vg", "out"), "injection": network(core_devices, "vg", "vss"),
                "divider_top": network(divider_devices, "ref", "vcmf"),
                "divider_bottom": network(divider_devices, "vcmf", "vss")}
    cell, groups = blocks.top_cell(cells_text)

    # The whole DAC first, because its currents set the block decks' operating points
    noise_log = blocks.run(folder, "dac_noise", blocks.dac_noise_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell))
    loads, common = blocks.currents(noise_log), blocks.common_mode(noise_log)
    transistors, transistor_groups = blocks.dac_noise(noise_log, folder, groups)

    # Block simulations
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    header = folder / "header_mismatch.spice"
    header.write_text(blocks.mismatch_header(header_text))
    nominal_header = folder / "header_nominal.spice"
    nominal_header.write_text(blocks.nominal_header(header_text))
    feedback = {level: blocks.network_lines(core_lines, [networks["feedback"], networks["injection"]],
                                            {"vg": f"vg_{level}", "out": f"out_{level}", "vss": "0"}, level)
                for level in ("low", "high")}
    spread_log = blocks.run(folder, "spread", blocks.spread_deck(header, env["SIGNOFF_NETLIST"], sizes, loads, common))
    nominal_log = blocks.run(folder, "nominal", blocks.nominal_deck(nominal_header, env["SIGNOFF_NETLIST"], sizes,
                                                                      blocks.switch_lines(core_lines), feedback, loads,
                                                                      common))

    # Readings
    spread, offsets_a, offsets_b = blocks.spreads(spread_log, sizes)
    _, _, offset_sigma = blocks.offset_spread(offsets_a, offsets_b)
    units, switch_ohm, noise_a, noise_b = blocks.nominal(nominal_log, sizes)
    offset_a, slope_a, offset_b, resistance_b = blocks.opamp_errors(nominal_log, loads["ladder"])

    # R_F, R_INJ and the divider as drawn, each device its own draw
    parts = {name: part(networks[name], sizes[kind], units[kind], spread[kind][1])
             for name, kind in [("feedback", "core"), ("injection", "core"), ("divider_top", "divider"),
                                ("divider_bottom", "divider")]}
    inputs = dac.Inputs(kelvin=env["SIGNOFF_TEMP"] + 273.15, vref=env["SIGNOFF_VREF"], unit_ohm=units["core"],
                        unit_sigma=spread["core"][1], switch_ohm=switch_ohm, offset_a=offset_a, offset_b=offset_b,
                        offset_sigma=offset_sigma, opamp_a_noise=noise_a, opamp_b_noise=noise_b, parts=parts,
                        slope_a=slope_a, resistance_b=resistance_b)
    operating = {**loads, "common": common}
    return inputs, (units["divider"], spread["divider"][1]), transistors, transistor_groups, operating


def evaluate(inputs, divider_unit, transistors, transistor_groups, operating):
    """The printed figures and the content of model.json."""
    groups, total = dac.output_noise(inputs, CODE)
    try:
        group_errors = noise.group_errors(groups, transistor_groups)
    except ValueError as error:
        raise BlockError(str(error)) from None
    ramp = dac.nominal_ramp(inputs)
    circuit = dac.nominal_circuit(inputs.nominal_values())
    middle = circuit.solve([CODE])[0]
    outputs = dac.draws(inputs)
    linearity, inl, dnl, median, worst = dac.linearity_figures(outputs)
    width = noise.BAND[1] - noise.BAND[0]
    figures = {
        "noise_error_db": noise.error_db(total, transistors),
        "noise_model_uvrms": total * 1e6,
        "noise_transistors_uvrms": transistors * 1e6,
        **{f"group_{group}_error_db": value for group, value in group_errors.items()},
        "noise_model_code0_uvrms": dac.output_noise(inputs, 0)[1] * 1e6,
        **{f"model_{group}_uvrms": value * 1e6 for group, value in groups.items()},
        **{f"transistors_{group}_uvrms": transistor_groups[group] * 1e6
           for group in [*noise.GROUPS, *sorted(set(transistor_groups) - set(noise.GROUPS))]},
        **linearity,
        "unit_kohm": inputs.unit_ohm / 1e3,
        "unit_sigma_pct": inputs.unit_sigma * 100,
        "divider_unit_ohm": divider_unit[0],
        "divider_sigma_pct": divider_unit[1] * 100,
        "offset_sigma_mv": inputs.offset_sigma * 1e3,
        "offset_a_mv": (middle[transfer.VG] - middle[transfer.DUMP]) * 1e3,
        "offset_b_mv": (middle[transfer.DUMP] - circuit.ratio * middle[transfer.REF]) * 1e3,
        "slope_a_mv_per_v": inputs.slope_a * 1e3,
        "resistance_b_ohm": inputs.resistance_b,
        "opamp_a_noise_nv": math.sqrt(inputs.opamp_a_noise / width) * 1e9,
        "opamp_b_noise_nv": math.sqrt(inputs.opamp_b_noise / width) * 1e9,
        "switch_ohm": inputs.switch_ohm,
        "r_f_kohm": inputs.parts["feedback"].nominal() / 1e3,
        "r_inj_kohm": inputs.parts["injection"].nominal() / 1e3,
        "divider_kohm": (inputs.parts["divider_top"].nominal() + inputs.parts["divider_bottom"].nominal()) / 1e3,
        "divider_source_kohm": inputs.divider_source_ohm() / 1e3,
        "ladder_current_ua": operating["ladder"] * 1e6,
        "opamp_a_current_ua": operating["opamp_a"] * 1e6,
        "opamp_b_current_ua": operating["dump"] * 1e6,
        "vp_v": operating["common"],
        "nominal_code0_v": ramp[0],
        "nominal_code1023_v": ramp[-1],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite")
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "figures": figures,
        "inputs": inputs.nominal_values(),
        "draws": len(outputs),
        "draw_seed": dac.SEED,
        "nominal_v": ramp.tolist(),
        "median_draw": {"index": median, "inl_lsb": inl[median].tolist(), "dnl_lsb": dnl[median].tolist()},
        "worst_draw": {"index": worst, "inl_lsb": inl[worst].tolist(), "dnl_lsb": dnl[worst].tolist()},
    }
    return figures, record


def main():
    try:
        env = environment()
        figures, record = evaluate(*simulate(env))
    except (BlockError, OSError, ValueError, numpy.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    record["figures"] = figures
    (Path(env["SIGNOFF_DIR"]) / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
