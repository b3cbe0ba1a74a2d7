"""Figures and waveforms that the benches leave in their run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class MeasureError(Exception):
    """A reading is missing, garbled or does not allow the measurement."""


def figures(text, prefix):
    """{name: value} of the lines 'prefix... = number' in an ngspice log.

    A name printed twice with different values, a failed measure of that prefix,
    or a line of that prefix that is not one finite number raises MeasureError.
    """
    found = {}
    for line in text.splitlines():
        if re.match(rf"\s*\.?meas\w*\s+\w+\s+{prefix}\w*\s.*failed", line, re.I):
            raise MeasureError(f"a measure failed: {line.strip()}")
        if not re.match(rf"\s*{prefix}\w*\s*=", line):
            continue
        match = LINE.match(line)
        if not match or not math.isfinite(float(match[2])):
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        name, value = match[1], float(match[2])
        if name in found and found[name] != value:
            raise MeasureError(f"{name} printed twice with different values")
        found[name] = value
    return found


def code_outputs(text, prefix="out_c"):
    """{code: volts} from lines 'out_c<code> = volts'."""
    outputs = {int(name[len(prefix):]): value for name, value in figures(text, prefix).items() if name[len(prefix):].isdigit()}
    if not outputs:
        raise MeasureError(f"no line '{prefix}<code> = volts' in the log")
    return outputs


def check_operating_points(text, retry="solved again with gmin stepping"):
    """Raises MeasureError unless every transient that ngspice reported as an operating point was redone.

    When its stepping fails, ngspice falls back to a transient and reports its end as the
    operating point. A bench that expects this echoes a line holding retry for each code
    it solves again, so the two counts must match.
    """
    transients = len(re.findall(r"transient op started", text, re.I))
    retries = text.count(retry)
    if transients != retries:
        raise MeasureError(f"{transients} operating points came from a transient and {retries} were solved again")


def log_text(folder, name="run.log"):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def columns(path, count):
    """The numeric table that ngspice's wrdata writes, as an array of count columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
        if len(row) != count or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number} has {len(row)} columns or a non-finite value, expected {count}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    return numpy.array(rows)


def command(kinds, argv, usage):
    """Runs kinds[argv[0]] on a run folder (argv[1] or $SIGNOFF_DIR) and prints its 'name = value' lines.

    Returns 2 for a wrong call, 1 for any missing or garbled reading, with no figure printed.
    """
    if len(argv) not in (1, 2) or argv[0] not in kinds:
        print(usage, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        lines = [f"{name} = {value:.6g}" for name, value in kinds[argv[0]](folder)]
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
