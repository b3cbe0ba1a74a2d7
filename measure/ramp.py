"""The full 1024-code ramp of the whole DAC: endpoint INL and DNL from the run logs of dac_ramp.

    python3 -m measure.ramp RUNS [--model MODEL_JSON]

RUNS is the folder that holds the dac_ramp run folders. Prints a Markdown record.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy

from .readings import MeasureError, check_operating_points, code_outputs, log_text
from .transfer import FULL_SCALE, MIDCODE, MIDCODE_NOMINAL_V

CODES = FULL_SCALE + 1


def ramp_outputs(folders):
    """Output volts at every code, from the logs of the runs that together cover codes 0 to 1023."""
    outputs = {}
    for folder in folders:
        text = log_text(folder)
        check_operating_points(text)
        for code, volts in code_outputs(text).items():
            if code in outputs:
                raise MeasureError(f"code {code} appears in two runs")
            outputs[code] = volts
    missing = [code for code in range(CODES) if code not in outputs]
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, the first {missing[0]}")
    extra = sorted(set(outputs) - set(range(CODES)))
    if extra:
        raise MeasureError(f"codes outside the range: {extra[:5]}")
    return numpy.array([outputs[code] for code in range(CODES)])


def linearity(volts):
    """(INL, DNL) in LSB against the line through codes 0 and 1023."""
    volts = numpy.asarray(volts, dtype=float)
    if volts.shape != (CODES,) or not numpy.all(numpy.isfinite(volts)):
        raise MeasureError("a ramp needs 1024 finite outputs")
    step = (volts[-1] - volts[0]) / FULL_SCALE
    if step <= 0:
        raise MeasureError("code 1023 is not above code 0")
    inl = (volts - volts[0]) / step - numpy.arange(CODES)
    dnl = numpy.diff(volts) / step - 1
    return inl, dnl


def worst(values):
    """(signed value, index) of the largest magnitude; the first index wins a tie."""
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), index


def summary(volts, model_volts=None):
    inl, dnl = linearity(volts)
    inl_worst, inl_code = worst(inl)
    dnl_worst, dnl_code = worst(dnl)
    result = {
        "lsb_mv": (volts[-1] - volts[0]) / FULL_SCALE * 1e3,
        "out_min_v": float(volts[0]),
        "out_max_v": float(volts[-1]),
        "inl_worst_lsb": inl_worst,
        "inl_worst_code": inl_code,
        "dnl_worst_lsb": dnl_worst,
        "dnl_worst_code": dnl_code + 1,
        "monotonic": bool(numpy.all(numpy.diff(volts) > 0)),
        "midcode_error_mv": (volts[MIDCODE] - MIDCODE_NOMINAL_V) * 1e3,
    }
    if model_volts is not None:
        model_volts = numpy.asarray(model_volts, dtype=float)
        model_inl, model_dnl = linearity(model_volts)
        difference = (volts - model_volts) * 1e3
        result["model_difference_mv"], result["model_difference_code"] = worst(difference)
        result["model_inl_worst_lsb"], _ = worst(model_inl)
        result["model_dnl_worst_lsb"], _ = worst(model_dnl)
        result["inl_difference_lsb"], result["inl_difference_code"] = worst(inl - model_inl)
    return result


def model_ramp(path, key="nominal_v"):
    try:
        values = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        raise MeasureError(f"no {key} in {path}: {error}") from None
    return numpy.asarray(values, dtype=float)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("--model", type=Path)
    options = parser.parse_args(argv)
    folders = sorted(path.parent for path in options.runs.rglob("run.log"))
    try:
        if not folders:
            raise MeasureError(f"no run.log under {options.runs}")
        volts = ramp_outputs(folders)
        model = model_ramp(options.model) if options.model else None
        figures = summary(volts, model)
    except MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
