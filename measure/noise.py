"""Shares of the integrated output noise by block, from ngspice's per-generator totals.

ngspice prints an integrated total for each device and for each of its noise
generators. The device totals of OSDI and r3_cmc devices do not add up to the
circuit's total, while the generators do, so the shares are built from the
generators alone: names that no other name extends.
"""

import bisect
import math

from .readings import MeasureError

BLOCKS = {"xa": "opamp_a", "xb": "opamp_b", "xcore": "core", "xcmdiv": "divider", "xbias": "bias", "xdrivers": "drivers"}


def generator_totals(text):
    """(total, {generator: power in V^2}) from the 'onoise_total... = V' lines of an ngspice noise2 plot."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unreadable line: {line.strip()!r}") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        found[name] = found.get(name, 0.0) + number**2
    if "onoise_total" not in found:
        raise MeasureError("no onoise_total line")
    total = math.sqrt(found.pop("onoise_total"))
    # Names that extend a name sort right after its own name plus "_"
    names = sorted(found)
    generators = {}
    for name in names:
        after = bisect.bisect_left(names, name + "_")
        if after == len(names) or not names[after].startswith(name + "_"):
            generators[name[len("onoise_total_"):]] = found[name]
    if not generators:
        raise MeasureError("no per-generator noise totals")
    summed = math.sqrt(sum(generators.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"the generators add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, generators


def block_shares(text):
    """{block: integrated output noise in V}, the generators of each block added in power."""
    _, generators = generator_totals(text)
    power = {}
    for name, value in generators.items():
        path = name.split(".")
        block = BLOCKS.get(path[2], "bench") if len(path) > 2 and path[1] == "xdut" else "bench"
        power[block] = power.get(block, 0.0) + value
    return {block: math.sqrt(value) for block, value in power.items()}


def group_shares(text, groups, top="xdut", outside="bench", required=None):
    """{group: integrated output noise in V} by instance of the top cell.

    groups maps every instance of the top cell to its group, and generators outside the top
    cell fall into the group outside. A generator under an instance that groups does not name
    fails, and so does a required group (by default every group named) whose noise is zero,
    so that a renamed or added block can never pass as a group without noise.
    """
    if not groups:
        raise MeasureError("no instance groups given")
    groups = {instance.lower(): group for instance, group in groups.items()}
    _, generators = generator_totals(text)
    power = {}
    for name, value in generators.items():
        path = name.split(".")
        if len(path) > 2 and path[1] == top.lower():
            if path[2] not in groups:
                raise MeasureError(f"noise from {top}.{path[2]}, an instance of no group")
            group = groups[path[2]]
        else:
            group = outside
        power[group] = power.get(group, 0.0) + value
    for group in sorted(set(groups.values()) if required is None else required):
        if not power.get(group, 0.0) > 0:
            raise MeasureError(f"group {group} has no noise")
    return {group: math.sqrt(value) for group, value in power.items()}
