"""Glitch of OUT at code carries: peak deviation from the final value and its area."""

import re

import numpy

from .readings import MeasureError, figures

EDGE = re.compile(r"carry_c(\d+)_c(\d+)$")
TAIL = 0.1
SETTLED_LSB = 0.25      # spread of the last tenth about the final value
DRIFT_LSB = 0.05        # change of the mean from the tenth before


def edges(text):
    """[(time, from_code, to_code)] in time order and the end time, from the lines 'carry_c<from>_c<to> = time' and 'carry_end = time'."""
    found = figures(text, "carry_")
    if "carry_end" not in found:
        raise MeasureError("the log gives no carry_end")
    end = found.pop("carry_end")
    changes = []
    for name, time in found.items():
        match = EDGE.match(name)
        if not match:
            raise MeasureError(f"unreadable edge name {name}")
        changes.append((time, int(match[1]), int(match[2])))
    if not changes:
        raise MeasureError("the log gives no carry_c<from>_c<to> edge")
    changes.sort()
    times = [time for time, _, _ in changes] + [end]
    if times[0] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the edges must be positive, distinct and before carry_end")
    for (_, _, reached), (_, start, _) in zip(changes, changes[1:]):
        if reached != start:
            raise MeasureError(f"an edge starts from code {start} while the one before reached {reached}")
    return changes, end


def window(time, volts, start, stop):
    inside = (time >= start) & (time < stop)
    if inside.sum() < 10:
        raise MeasureError(f"fewer than ten samples between {start:g} s and {stop:g} s")
    return time[inside], volts[inside]


def final_value(time, volts, start, stop):
    """Mean of the last tenth of the segment."""
    segment_time, segment = window(time, volts, start, stop)
    return segment[segment_time >= stop - TAIL * (stop - start)].mean()


def lsb(levels):
    """Volts per code between the lowest and the highest code reached."""
    low, high = min(levels), max(levels)
    if high == low:
        raise MeasureError("the LSB needs two different codes")
    step = (levels[high] - levels[low]) / (high - low)
    if step <= 0:
        raise MeasureError(f"code {high} ({levels[high]:.6g} V) is not above code {low} ({levels[low]:.6g} V)")
    return step


def glitches(time, volts, changes, end):
    """{(from, to): (peak in LSB, impulse in V s)} for every edge of one code, and the LSB."""
    stops = [edge for edge, _, _ in changes[1:]] + [end]
    levels = {}
    for (edge, _, code), stop in zip(changes, stops):
        levels[code] = final_value(time, volts, edge, stop)
    unit = lsb(levels)

    found = {}
    for (edge, start, code), stop in zip(changes, stops):
        if abs(code - start) != 1:
            continue
        segment_time, segment = window(time, volts, edge, stop)
        deviation = segment - levels[code]

        # A final value needs a quiet last tenth that no longer drifts from the tenth before
        tail = segment_time >= stop - TAIL * (stop - edge)
        before = (segment_time >= stop - 2 * TAIL * (stop - edge)) & ~tail
        if numpy.abs(deviation[tail]).max() > SETTLED_LSB * unit or abs(deviation[before].mean()) > DRIFT_LSB * unit:
            raise MeasureError(f"OUT has not settled after the edge from {start} to {code}")
        peak = numpy.abs(deviation).max() / unit
        impulse = numpy.trapezoid(numpy.abs(deviation), segment_time)
        found[(start, code)] = (peak, impulse)
    if not found:
        raise MeasureError("no edge moves the code by one")
    return found, unit
