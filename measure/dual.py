"""Post-processing of the two-channel benches: reads a run folder and prints 'name = value' lines.

    python3 -m measure.dual static|span [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Any missing or garbled reading exits non-zero.
"""

import math
import re
import sys

from .readings import MeasureError, check_operating_points, command, log_text
from .transfer import FULL_SCALE, MIDCODE

# Nominal line of the dual
# With ideal resistors a ladder loads REF like 20 kOhm to V_CM = 0.2955 REFN, that is 28.39 kOhm
# to ground, and the divider is 38.98 kOhm. Behind the 1 kOhm source REFN is then
# 0.9 V / (1 + 1k * (1/28.39k + 1/38.98k)) = 0.84836 V with one ladder and
# 0.9 V / (1 + 1k * (2/28.39k + 1/38.98k)) = 0.82109 V with two. Every term of OUT scales with
# REFN, so the dual's line is the single channel's (0.19 V + code * 0.71 V / 1023) times 0.96786.
SCALE = 0.82109 / 0.84836
NOMINAL_LSB_V = 0.71 / FULL_SCALE * SCALE
MIDCODE_NOMINAL_V = (0.19 + MIDCODE * 0.71 / FULL_SCALE) * SCALE

CHANNELS = ("a", "b")
READING = re.compile(r"^\s*reading_")
FIELDS = re.compile(r"^\s*reading_(\w+)_([a-z]+)_c(\d+)\s*=\s*(\S+)\s*$")

# Static: each channel at code 512 with the other at code 0 and at 1023, then alone
STATIC_STATES = {"a": ("both_other0", "both_other1023", "a_alone"), "b": ("both_other0", "both_other1023", "b_alone")}

# Span: codes 0 and 1023 of each channel that is enabled in the state
SPAN_STATES = {"a": ("both", "a_alone"), "b": ("both", "b_alone")}


def readings(text):
    """{(state, channel, code): volts} from the lines 'reading_<state>_<channel>_c<code> = volts'."""
    found = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        fields = FIELDS.match(line)
        if not fields:
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        state, channel, code, value = fields[1], fields[2], int(fields[3]), fields[4]
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"unreadable line: {line.strip()!r}") from None
        if not math.isfinite(volts):
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        key = (state, channel, code)
        if key in found and found[key] != volts:
            raise MeasureError(f"{state} {channel} {code} printed twice with different values")
        found[key] = volts
    if not found:
        raise MeasureError("no line 'reading_<state>_<channel>_c<code> = volts' in the log")
    return found


def pick(found, state, channel, code):
    if (state, channel, code) not in found:
        raise MeasureError(f"no reading of channel {channel} at code {code} in state {state}")
    return found[(state, channel, code)]


def static(folder):
    text = log_text(folder)
    check_operating_points(text)
    found = readings(text)
    errors, crosstalk = [], []
    for channel in CHANNELS:
        outputs = {state: pick(found, state, channel, MIDCODE) for state in STATIC_STATES[channel]}
        for state, volts in outputs.items():
            yield f"out_{channel}_{state}_v", volts
        error = max(abs(volts - MIDCODE_NOMINAL_V) for volts in outputs.values()) * 1e3
        change = abs(outputs["both_other1023"] - outputs["both_other0"]) / NOMINAL_LSB_V
        errors.append(error)
        crosstalk.append(change)
        yield f"error_{channel}_mv", error
        yield f"crosstalk_{channel}_lsb", change
    yield "midcode_error_mv", max(errors)
    yield "dc_crosstalk_lsb", max(crosstalk)


def span(folder):
    text = log_text(folder)
    check_operating_points(text)
    found = readings(text)
    spans, lows, highs = [], [], []
    for channel in CHANNELS:
        for state in SPAN_STATES[channel]:
            low = pick(found, state, channel, 0)
            high = pick(found, state, channel, FULL_SCALE)
            if high <= low:
                raise MeasureError(f"channel {channel} in state {state}: code 1023 ({high:.6g} V) is not above code 0 ({low:.6g} V)")
            yield f"out_{channel}_{state}_c0_v", low
            yield f"out_{channel}_{state}_c1023_v", high
            spans.append(high - low)
            lows.append(low)
            highs.append(high)
    yield "span_v", min(spans)
    yield "out_min_v", min(lows)
    yield "out_max_v", max(highs)


KINDS = {"static": static, "span": span}


def main(argv):
    return command(KINDS, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
