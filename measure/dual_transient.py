"""Post-processing of the dual's transient benches: prints 'name = value' lines.

    python3 -m measure.dual_transient function|settling [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled reading exits non-zero.
"""

import re
import sys
from pathlib import Path

import numpy

from . import carry, dual, settling
from .readings import MeasureError, columns, command, figures, log_text

CHANNELS = ("a", "b")
STATES = ("both", "alone")
CODES = (511, 512)
SAMPLE = re.compile(r"out_([ab])_(both|alone)_c(\d+)$")

# Crosstalk and steps are given in the dual's own nominal LSB, 0.67175 mV
NOMINAL_LSB_V = dual.NOMINAL_LSB_V

# A waking channel's VG counts as held within this of VP
VG_HELD_V = 3e-3


def other(channel):
    return "b" if channel == "a" else "a"


def waves(path, names):
    """{name: volts} and the time axis of a wrdata file of len(names) vectors."""
    table = columns(path, 2 * len(names))
    time = table[:, 0]
    for index in range(1, len(names)):
        if not numpy.allclose(table[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path} holds vectors on different time axes")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def covers(time, end):
    if time[0] > 0 or time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"the wave runs from {time[0]:g} s to {time[-1]:g} s and misses {end:g} s")


def disturbance(time, volts, start, stop, unit=NOMINAL_LSB_V):
    """Peak (LSB) and area (V s) of the deviation from the final value between start and stop, and the shift (LSB) from the value at start.

    The final value is the mean of the last tenth of the window, which must be quiet and no
    longer drift, as in the carry glitch.
    """
    segment_time, segment = carry.window(time, volts, start, stop)
    final = carry.final_value(time, volts, start, stop)
    deviation = segment - final
    tail = segment_time >= stop - carry.TAIL * (stop - start)
    before = (segment_time >= stop - 2 * carry.TAIL * (stop - start)) & ~tail
    if not before.any() or numpy.abs(deviation[tail]).max() > carry.SETTLED_LSB * unit or abs(deviation[before].mean()) > carry.DRIFT_LSB * unit:
        raise MeasureError(f"the victim has not settled between {start:g} s and {stop:g} s")
    peak = numpy.abs(deviation).max() / unit
    impulse = numpy.trapezoid(numpy.abs(deviation), segment_time)
    shift = (final - numpy.interp(start, time, volts)) / unit
    return peak, impulse, shift


def crosstalk(label, time, volts, start, stop):
    """Peak and area of a victim's deviation, with its 'name = value' figures under label."""
    peak, impulse, shift = disturbance(time, volts, start, stop)
    return peak, impulse, [(f"{label}_peak_lsb", peak), (f"{label}_impulse_nvs", impulse * 1e9), (f"{label}_shift_lsb", shift)]


def events(text, prefix, names):
    """{name: time} of the lines '<prefix><name> = time'; every name must be there."""
    found = figures(text, prefix)
    missing = [name for name in names if prefix + name not in found]
    if missing:
        raise MeasureError(f"the log gives no {', '.join(prefix + name for name in missing)}")
    return {name: found[prefix + name] for name in names}


def code_samples(text):
    """{(channel, state): {code: volts}} from the lines 'out_<channel>_<state>_c<code> = volts'."""
    found = {(channel, state): {} for channel in CHANNELS for state in STATES}
    for name, value in figures(text, "out_").items():
        match = SAMPLE.match(name)
        if not match:
            raise MeasureError(f"unreadable sample name {name}")
        found[(match[1], match[2])][int(match[3])] = value
    for (channel, state), outputs in found.items():
        missing = [code for code in CODES if code not in outputs]
        if missing:
            raise MeasureError(f"channel {channel} ({state}) has no sample of codes {missing}")
    return found


def wake(time, vg, vp, park, start, stop):
    """Time from start until park falls, and |VG - VP| then, of a channel whose EN rose at start.

    Also the time for which VG had been held within VG_HELD_V of VP before park fell.
    """
    inside = (time >= start) & (time <= stop)
    segment_time, segment = time[inside], park[inside]
    if len(segment_time) < 10:
        raise MeasureError(f"fewer than ten samples of park between {start:g} s and {stop:g} s")
    high = segment.max()
    if segment[0] < 0.5 * high:
        raise MeasureError(f"park is not high when EN rises at {start:g} s")
    low = numpy.nonzero(segment < 0.5 * high)[0]
    if not low.size:
        raise MeasureError(f"park never falls after EN rises at {start:g} s")
    falls = segment_time[low[0]]
    error = abs(numpy.interp(falls, time, vg) - numpy.interp(falls, time, vp))
    loose = (time >= start) & (time <= falls) & (numpy.abs(vg - vp) > VG_HELD_V)
    held = falls - time[loose][-1] if loose.any() else falls - start
    return falls - start, error, held


def function(folder):
    text = log_text(folder)
    samples = code_samples(text)
    steps = []
    for (channel, state), outputs in samples.items():
        step = (outputs[512] - outputs[511]) / NOMINAL_LSB_V
        steps.append(step)
        yield f"step_{channel}_{state}_lsb", step
    yield "min_step_lsb", min(steps)

    names = [f"{channel}_{direction}{end}" for channel in CHANNELS for direction in ("fall", "rise") for end in ("", "_end")]
    times = events(text, "enable_", names)
    time, outputs = waves(Path(folder) / "function.txt", [f"out_{channel}" for channel in CHANNELS])
    covers(time, max(times.values()))
    peaks, impulses = [], []
    for channel in CHANNELS:
        for direction in ("fall", "rise"):
            start, stop = times[f"{channel}_{direction}"], times[f"{channel}_{direction}_end"]
            if not start < stop:
                raise MeasureError(f"EN_{channel.upper()} {direction}s at {start:g} s, after its window ends")
            victim = other(channel)
            peak, impulse, found = crosstalk(f"enable_{channel}_to_{victim}_{direction}", time, outputs[f"out_{victim}"], start, stop)
            peaks.append(peak)
            impulses.append(impulse)
            yield from found
    yield "enable_peak_lsb", max(peaks)
    yield "enable_impulse_nvs", max(impulses) * 1e9

    # Wake of each channel: its opamp A must hold VG before the legs leave DUMP
    time, nodes = waves(Path(folder) / "wake.txt", [f"{node}_{channel}" for channel in CHANNELS for node in ("vg", "vp", "park")])
    for channel in CHANNELS:
        start, stop = times[f"{channel}_rise"], times[f"{channel}_rise_end"]
        delay, error, held = wake(time, nodes[f"vg_{channel}"], nodes[f"vp_{channel}"], nodes[f"park_{channel}"], start, stop)
        yield f"wake_{channel}_park_us", delay * 1e6
        yield f"wake_{channel}_vg_error_mv", error * 1e3
        yield f"wake_{channel}_vg_held_us", held * 1e6


def settling_times(folder):
    names = [f"{channel}_{edge}" for channel in CHANNELS for edge in ("rise", "fall", "end")]
    edges = events(log_text(folder), "edge_", names)
    time, outputs = waves(Path(folder) / "settling.txt", [f"out_{channel}" for channel in CHANNELS])
    covers(time, max(edges.values()))

    times, peaks, impulses = [], [], []
    for channel in CHANNELS:
        rise, fall, end = (edges[f"{channel}_{edge}"] for edge in ("rise", "fall", "end"))
        rising, falling = settling.full_scale_settling(time, outputs[f"out_{channel}"], rise, fall, end)
        times += [rising, falling]
        yield f"settle_{channel}_rise_us", rising * 1e6
        yield f"settle_{channel}_fall_us", falling * 1e6

        victim = other(channel)
        for direction, start, stop in (("rise", rise, fall), ("fall", fall, end)):
            peak, impulse, found = crosstalk(f"crosstalk_{channel}_to_{victim}_{direction}", time, outputs[f"out_{victim}"], start, stop)
            peaks.append(peak)
            impulses.append(impulse)
            yield from found
    yield "settle_us", max(times) * 1e6
    yield "crosstalk_peak_lsb", max(peaks)
    yield "crosstalk_impulse_nvs", max(impulses) * 1e9


KINDS = {"function": function, "settling": settling_times}


def main(argv):
    return command(KINDS, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
