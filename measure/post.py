"""Bench post-processing: reads a run folder and prints 'name = value' lines.

    python3 -m measure.post function|static|core|settling|loop|noise|wakeup|carry [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled reading exits non-zero.
"""

import sys
from pathlib import Path

import numpy

from . import carry, loop, noise, settling, transfer
from .readings import MeasureError, check_operating_points, code_outputs, columns, command, figures, log_text


def function(folder):
    outputs = code_outputs(log_text(folder))
    steps = transfer.steps_lsb(outputs)
    yield "lsb_mv", transfer.lsb(outputs) * 1e3
    for code in transfer.BINARY_CARRIES + transfer.MAJOR_CARRIES:
        if code in steps:
            yield f"step_c{code}_lsb", steps[code]
    yield "min_step_lsb", transfer.min_step_lsb(outputs)


def static(folder):
    text = log_text(folder)
    check_operating_points(text)
    outputs = code_outputs(text)
    yield "lsb_mv", transfer.lsb(outputs) * 1e3
    yield "dnl_major_lsb", transfer.dnl_major_lsb(outputs)
    yield "midcode_error_mv", transfer.midcode_error_mv(outputs)


def core_static(folder):
    currents = code_outputs(log_text(folder), prefix="ivg_c")
    yield "lsb_na", transfer.lsb(currents) * 1e9
    yield "dnl_major_lsb", transfer.dnl_major_lsb(currents)


def settling_times(folder):
    edges = figures(log_text(folder), "edge_")
    if not {"edge_rise", "edge_fall", "edge_end"} <= set(edges):
        raise MeasureError("the log must give edge_rise, edge_fall and edge_end")
    wave = columns(Path(folder) / "settling.txt", 2)
    rising, falling = settling.full_scale_settling(wave[:, 0], wave[:, 1], edges["edge_rise"], edges["edge_fall"], edges["edge_end"])
    yield "settle_rise_us", rising * 1e6
    yield "settle_fall_us", falling * 1e6
    yield "settle_us", max(rising, falling) * 1e6


def loops(folder):
    labels = sorted(path.name[len("loop_"):-len("_v.txt")] for path in Path(folder).glob("loop_*_v.txt"))
    if not labels:
        raise MeasureError(f"no loop_<label>_v.txt in {folder}")
    margins = []
    for label in labels:
        voltage = columns(Path(folder) / f"loop_{label}_v.txt", 3)
        current = columns(Path(folder) / f"loop_{label}_i.txt", 3)
        if voltage.shape != current.shape or not numpy.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError(f"the two runs of loop {label} have different frequency grids")
        # i(vprobe) flows from R to L inside the source, so the current from L to R is its negative.
        gain = loop.loop_gain(voltage[:, 1] + 1j * voltage[:, 2], -(current[:, 1] + 1j * current[:, 2]))
        margin, unity = loop.phase_margin(voltage[:, 0], gain)
        margins.append(margin)
        yield f"pm_{label}_deg", margin
        yield f"ugf_{label}_mhz", unity / 1e6
    yield "pm_deg", min(margins)


def wakeup(folder):
    edges = figures(log_text(folder), "edge_")
    if not {"edge_supply", "edge_disable", "edge_enable", "edge_end"} <= set(edges):
        raise MeasureError("the log must give edge_supply, edge_disable, edge_enable and edge_end")
    wave = columns(Path(folder) / "wakeup.txt", 2)
    window = 0.5 * transfer.NOMINAL_LSB_V
    supply, _ = settling.settle_time(wave[:, 0], wave[:, 1], edges["edge_supply"], edges["edge_disable"], window)
    enable, _ = settling.settle_time(wave[:, 0], wave[:, 1], edges["edge_enable"], edges["edge_end"], window)
    yield "wake_supply_us", supply * 1e6
    yield "wake_enable_us", enable * 1e6
    yield "wake_us", max(supply, enable) * 1e6


def carry_glitch(folder):
    changes, end = carry.edges(log_text(folder))
    wave = columns(Path(folder) / "carry.txt", 2)
    found, unit = carry.glitches(wave[:, 0], wave[:, 1], changes, end)
    yield "lsb_mv", unit * 1e3
    for (start, code), (peak, impulse) in found.items():
        yield f"peak_c{start}_c{code}_lsb", peak
        yield f"impulse_c{start}_c{code}_nvs", impulse * 1e9
    yield "glitch_peak_lsb", max(peak for peak, _ in found.values())
    yield "glitch_impulse_nvs", max(impulse for _, impulse in found.values()) * 1e9


def noise_shares(folder):
    for block, volts in sorted(noise.block_shares(log_text(folder, "noise_totals.txt")).items()):
        yield f"{block}_share_uvrms", volts * 1e6


KINDS = {"function": function, "static": static, "core": core_static, "settling": settling_times, "loop": loops, "noise": noise_shares, "wakeup": wakeup, "carry": carry_glitch}


def main(argv):
    return command(KINDS, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
