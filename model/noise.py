"""Integrated output noise at one code: both opamps' input noise and the thermal noise of the resistors."""

import math

import numpy

from .transfer import AMP_A, AMP_B, GROUND

BOLTZMANN = 1.380649e-23
BAND = (100.0, 100e3)
GROUPS = ["opamp_a", "opamp_b", "divider", "resistors"]


def powers(sensitivity, resistors, kelvin, opamp_a, opamp_b, divider_ohm, band=BAND):
    """{group: output noise power in V^2} over the band.

    sensitivity holds d V_OUT / d b for each right-hand entry of the network (see
    Circuit.sensitivities). opamp_a and opamp_b are the input noise powers of the opamps,
    already integrated over the band. Resistors are (group, first node, second node, ohms),
    each with the current noise 4kT/R across it, and the divider's source resistance
    adds 4kTR in series with opamp B's input.
    """
    for name, value in [("kelvin", kelvin), ("opamp_a", opamp_a), ("opamp_b", opamp_b), ("divider_ohm", divider_ohm)]:
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is no noise input")
    width = band[1] - band[0]
    thermal = 4.0 * BOLTZMANN * kelvin * width

    def gain(node):
        return 0.0 if node == GROUND else sensitivity[node]

    found = {
        "opamp_a": sensitivity[AMP_A] ** 2 * opamp_a,
        "opamp_b": sensitivity[AMP_B] ** 2 * opamp_b,
        "divider": sensitivity[AMP_B] ** 2 * thermal * divider_ohm,
        "resistors": sum(thermal / ohms * (gain(first) - gain(second)) ** 2 for _, first, second, ohms in resistors),
    }
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError("the noise sum is not finite")
    return found


def output_noise(circuit, code, kelvin, opamp_a, opamp_b, divider_ohm, band=BAND):
    """({group: V rms}, total V rms) at one code."""
    found = powers(circuit.sensitivities(code), circuit.resistors(code), kelvin, opamp_a, opamp_b, divider_ohm, band)
    return {group: math.sqrt(value) for group, value in found.items()}, math.sqrt(sum(found.values()))


def error_db(model, transistors):
    """|20 log10(model / transistors)|."""
    if not (model > 0 and transistors > 0 and math.isfinite(model) and math.isfinite(transistors)):
        raise ValueError(f"cannot compare noise totals {model!r} and {transistors!r}")
    return abs(20.0 * numpy.log10(model / transistors))


def group_errors(model, transistors, groups=GROUPS):
    """{group: |20 log10(model / transistors)|} of every group, which both sides must hold."""
    found = {}
    for group in groups:
        if group not in model or group not in transistors:
            side = "the model" if group not in model else "the transistors"
            raise ValueError(f"{side} give no noise of group {group}")
        try:
            found[group] = error_db(model[group], transistors[group])
        except ValueError:
            raise ValueError(f"cannot compare group {group}: {model[group]!r} and {transistors[group]!r}") from None
    return found
