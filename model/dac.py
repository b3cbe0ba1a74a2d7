"""The model's inputs at one corner, its nominal ramp, its mismatch draws and its noise at a code."""

from dataclasses import dataclass, field

import numpy

from . import noise, transfer

SEED = 5
DRAWS = 1000
INL_LIMIT_LSB = 1.0


@dataclass
class Part:
    """A resistor network of the netlist with each device's nominal ohms and relative sigma."""
    network: object
    ohms: numpy.ndarray
    sigma: numpy.ndarray

    def nominal(self):
        return self.network.resistance(self.ohms)

    def drawn(self, generator):
        return self.network.resistance(self.ohms * (1.0 + self.sigma * generator.standard_normal(len(self.ohms))))


@dataclass
class Inputs:
    kelvin: float
    vref: float
    unit_ohm: float           # ladder unit
    unit_sigma: float         # relative
    switch_ohm: float
    offset_a: float           # volts, systematic, VG - DUMP at OUT = 0 V
    offset_b: float           # volts, systematic, DUMP - VCMF with B sinking no current
    offset_sigma: float       # volts, each opamp
    opamp_a_noise: float      # input noise power over the band, V^2
    opamp_b_noise: float
    parts: dict = field(default_factory=dict)   # feedback, injection, divider_top, divider_bottom
    source_ohm: float = 1e3
    slope_a: float = 0.0      # change of VG - DUMP for each volt at OUT
    resistance_b: float = 0.0   # change of DUMP - VCMF for each ampere that B sinks

    def divider_source_ohm(self):
        top, bottom = self.parts["divider_top"].nominal(), self.parts["divider_bottom"].nominal()
        return top * bottom / (top + bottom)

    def nominal_values(self):
        """The values that set the nominal ramp, in ohms and volts, as model.json keeps them."""
        return {"unit_ohm": self.unit_ohm, "switch_ohm": self.switch_ohm,
                **{f"{name}_ohm": part.nominal() for name, part in self.parts.items()},
                "vref": self.vref, "source_ohm": self.source_ohm, "offset_a": self.offset_a, "offset_b": self.offset_b,
                "slope_a": self.slope_a, "resistance_b_ohm": self.resistance_b}


NOMINAL_KEYS = ["unit_ohm", "switch_ohm", "feedback_ohm", "injection_ohm", "divider_top_ohm", "divider_bottom_ohm",
                "vref", "source_ohm", "offset_a", "offset_b", "slope_a", "resistance_b_ohm"]


def nominal_circuit(values):
    """The circuit without mismatch, systematic offsets included, from Inputs.nominal_values()."""
    missing = [key for key in NOMINAL_KEYS if key not in values]
    if missing:
        raise ValueError(f"nominal values lack {', '.join(missing)}")
    if not all(numpy.isfinite(float(values[key])) for key in NOMINAL_KEYS):
        raise ValueError("a nominal value is not finite")
    legs, arms = transfer.ladder(numpy.full(transfer.LADDER_UNITS, values["unit_ohm"]), values["switch_ohm"])
    return transfer.Circuit(legs, arms, values["feedback_ohm"], values["injection_ohm"], values["divider_top_ohm"],
                            values["divider_bottom_ohm"], values["vref"], values["source_ohm"],
                            values["offset_a"], values["offset_b"], values["slope_a"], values["resistance_b_ohm"])


def drawn_circuit(inputs, generator):
    """One mismatch draw of every ladder unit, every device of R_F, R_INJ and the divider, and both offsets."""
    units = inputs.unit_ohm * (1.0 + inputs.unit_sigma * generator.standard_normal(transfer.LADDER_UNITS))
    values = {name: part.drawn(generator) for name, part in inputs.parts.items()}
    offsets = numpy.array([inputs.offset_a, inputs.offset_b]) + inputs.offset_sigma * generator.standard_normal(2)
    legs, arms = transfer.ladder(units, inputs.switch_ohm)
    return transfer.Circuit(legs, arms, values["feedback"], values["injection"], values["divider_top"],
                            values["divider_bottom"], inputs.vref, inputs.source_ohm, *offsets,
                            inputs.slope_a, inputs.resistance_b)


def nominal_ramp(inputs):
    """V_OUT of codes 0 to 1023 without mismatch, from a corner's Inputs or the 'inputs' of its model.json."""
    values = inputs.nominal_values() if isinstance(inputs, Inputs) else inputs
    return nominal_circuit(values).outputs()


def output_noise(inputs, code):
    """({group: V rms}, total V rms) of the nominal circuit at code."""
    return noise.output_noise(nominal_circuit(inputs.nominal_values()), code, inputs.kelvin,
                              inputs.opamp_a_noise, inputs.opamp_b_noise, inputs.divider_source_ohm())


def draws(inputs, count=DRAWS, seed=SEED):
    """V_OUT of every code for count mismatch draws, shape (count, 1024)."""
    generator = numpy.random.default_rng(seed)
    return numpy.array([drawn_circuit(inputs, generator).outputs() for _ in range(count)])


def linearity_figures(outputs):
    """Yield and spread of |INL| and |DNL| over the draws, and the indices of the median and worst draw."""
    inl, dnl = transfer.linearity(outputs)
    worst_inl = numpy.abs(inl).max(axis=1)
    worst_dnl = numpy.abs(dnl).max(axis=1)
    order = numpy.argsort(worst_inl, kind="stable")
    figures = {
        "inl_yield_pct": 100.0 * numpy.mean(worst_inl <= INL_LIMIT_LSB),
        "inl_worst_lsb": worst_inl.max(),
        "inl_p95_lsb": numpy.percentile(worst_inl, 95),
        "dnl_worst_lsb": worst_dnl.max(),
        "dnl_p95_lsb": numpy.percentile(worst_dnl, 95),
    }
    return figures, inl, dnl, int(order[len(order) // 2]), int(order[-1])
