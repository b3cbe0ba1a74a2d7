"""The DAC's static transfer, solved from its unit resistors, switches and opamp offsets.

Ideally V_OUT = V_CM (1 + R_F / R_INJ) - R_F I_U (1023 - code). Here the ladder, the REF
node with its source resistance and the divider's load, and both opamps (ideal apart from
their input errors) are one linear network, solved for every code at once.
"""

from dataclasses import dataclass

import numpy

FULL_SCALE = 1023
CODES = numpy.arange(FULL_SCALE + 1)

# Ladder as built: 7 unary legs and the R-2R section, whose arm n6 comes from REF and arms n5 to n0 follow
UNARY = [f"u{k}" for k in range(1, 8)]
BINARY = [f"b{k}" for k in range(6, -1, -1)]
ARMS = [f"n{k}" for k in range(6, -1, -1)]
LEG_UNITS = 8
ARM_UNITS = 4
SWITCHED = UNARY + BINARY
LADDER_UNITS = (len(SWITCHED) + 1) * LEG_UNITS + len(ARMS) * ARM_UNITS

# Unknowns: node voltages, then the output currents of opamps A (into OUT) and B (into DUMP)
REF, VG, DUMP, OUT, AMP_A, AMP_B = 0, 8, 9, 10, 11, 12
NODE = {"ref": REF, **{arm: 1 + k for k, arm in enumerate(ARMS)}, "vg": VG, "dump": DUMP, "out": OUT}
SIZE = 13
GROUND = -1


def top_node(leg):
    if leg in UNARY:
        return REF
    if leg == "term":
        return NODE["n0"]
    return NODE["n" + leg[1:]]


def arm_nodes(arm):
    k = int(arm[1:])
    return (REF if k == 6 else NODE[f"n{k + 1}"]), NODE[arm]


def to_vg(codes):
    """1 where a leg's switch steers it into VG, columns in the order of SWITCHED.

    Unary leg u_k goes to DUMP once D[9:7] reaches k, binary leg b_k with its bit.
    """
    codes = numpy.asarray(codes)
    thermometer = codes >> 7
    unary = numpy.stack([thermometer < k for k in range(1, 8)], axis=-1)
    binary = numpy.stack([(codes >> k & 1) == 0 for k in range(6, -1, -1)], axis=-1)
    return numpy.concatenate([unary, binary], axis=-1).astype(float)


@dataclass
class Circuit:
    """One set of resistor values and offsets; ohms and volts."""
    legs: dict          # leg (u1..u7, b6..b0, term): resistance including its switch
    arms: dict          # arm (n6..n0): resistance
    feedback: float     # R_F
    injection: float    # R_INJ
    divider_top: float
    divider_bottom: float
    vref: float
    source: float       # resistance in series with the REF pin
    offset_a: float = 0.0   # VG - DUMP, at OUT = 0 V
    offset_b: float = 0.0   # DUMP - VCMF, with B sinking no current
    slope_a: float = 0.0    # change of VG - DUMP for each volt at OUT
    resistance_b: float = 0.0   # change of DUMP - VCMF for each ampere that B sinks

    @property
    def ratio(self):
        return self.divider_bottom / (self.divider_top + self.divider_bottom)

    def fixed_matrix(self):
        matrix = numpy.zeros((SIZE, SIZE))
        for first, second, ohms in [*(arm_nodes(arm) + (self.arms[arm],) for arm in ARMS),
                                    (top_node("term"), DUMP, self.legs["term"]), (VG, OUT, self.feedback),
                                    (VG, GROUND, self.injection), (REF, GROUND, self.source),
                                    (REF, GROUND, self.divider_top + self.divider_bottom)]:
            stamp(matrix, first, second, 1.0 / ohms)
        matrix[OUT, AMP_A] = -1.0
        matrix[DUMP, AMP_B] = -1.0
        matrix[AMP_A, [VG, DUMP, OUT]] = [1.0, -1.0, -self.slope_a]
        matrix[AMP_B, [DUMP, REF, AMP_B]] = [1.0, -self.ratio, self.resistance_b]
        return matrix

    def matrices(self, codes):
        """The network's matrix for each code, shape (codes, SIZE, SIZE)."""
        steer = to_vg(codes)
        stamps = numpy.zeros((2, len(SWITCHED), SIZE, SIZE))
        for k, leg in enumerate(SWITCHED):
            stamp(stamps[0, k], top_node(leg), VG, 1.0 / self.legs[leg])
            stamp(stamps[1, k], top_node(leg), DUMP, 1.0 / self.legs[leg])
        return (self.fixed_matrix() + numpy.einsum("ck,kij->cij", steer, stamps[0])
                + numpy.einsum("ck,kij->cij", 1.0 - steer, stamps[1]))

    def sources(self):
        vector = numpy.zeros(SIZE)
        vector[REF] = self.vref / self.source
        vector[AMP_A] = self.offset_a
        vector[AMP_B] = self.offset_b
        return vector

    def solve(self, codes=CODES):
        """Every unknown for each code, shape (codes, SIZE)."""
        matrices = self.matrices(codes)
        right = numpy.broadcast_to(self.sources(), (len(matrices), SIZE))[..., None]
        return numpy.linalg.solve(matrices, right)[..., 0]

    def outputs(self, codes=CODES):
        """V_OUT for each code.

        With fixed opamp errors every leg ends at V_DUMP = ratio V_REF + offset_b, or offset_a
        above it in VG, so the ladder's own matrix is the same for every code and only its
        right-hand side moves. Errors that follow OUT or B's current need the whole network.
        """
        if self.slope_a or self.resistance_b:
            return self.solve(codes)[:, OUT]
        steer = to_vg(codes)
        legs = SWITCHED + ["term"]
        conductance = numpy.array([1.0 / self.legs[leg] for leg in legs])
        tops = [top_node(leg) for leg in legs]
        matrix = numpy.zeros((len(ARMS) + 1, len(ARMS) + 1))
        right = numpy.zeros(len(ARMS) + 1)
        matrix[REF, REF] += 1.0 / self.source + 1.0 / (self.divider_top + self.divider_bottom)
        right[REF] += self.vref / self.source
        for arm in ARMS:
            stamp(matrix, *arm_nodes(arm), 1.0 / self.arms[arm])
        for top, value in zip(tops, conductance):
            matrix[top, top] += value
            matrix[top, REF] -= value * self.ratio
            right[top] += value * self.offset_b
        into_vg = numpy.zeros((len(SWITCHED), len(ARMS) + 1))
        into_vg[numpy.arange(len(SWITCHED)), tops[:-1]] = conductance[:-1]
        nodes = numpy.linalg.solve(matrix, (right + self.offset_a * steer @ into_vg).T).T

        dump = self.ratio * nodes[:, REF] + self.offset_b
        vg = dump + self.offset_a
        current = numpy.sum(steer * conductance[:-1] * (nodes[:, tops[:-1]] - vg[:, None]), axis=1)
        return vg + self.feedback * (vg / self.injection - current)

    def sensitivities(self, code):
        """d V_OUT / d b for a change b of each right-hand entry at one code.

        A current i injected into node n moves OUT by i times entry n, and a voltage in
        series with opamp A or B by entries AMP_A and AMP_B.
        """
        matrix = self.matrices([code])[0]
        unit = numpy.zeros(SIZE)
        unit[OUT] = 1.0
        return numpy.linalg.solve(matrix.T, unit)

    def resistors(self, code):
        """[(group, first node, second node, ohms)] of every resistor of R_F, R_INJ and the ladder at one code."""
        steer = to_vg([code])[0]
        found = [("feedback", VG, OUT, self.feedback), ("injection", VG, GROUND, self.injection),
                 ("ladder", top_node("term"), DUMP, self.legs["term"])]
        found += [("ladder", *arm_nodes(arm), self.arms[arm]) for arm in ARMS]
        found += [("ladder", top_node(leg), VG if steer[k] else DUMP, self.legs[leg]) for k, leg in enumerate(SWITCHED)]
        return found


def stamp(matrix, first, second, conductance):
    for here, there in ((first, second), (second, first)):
        if here != GROUND:
            matrix[here, here] += conductance
            if there != GROUND:
                matrix[here, there] -= conductance


def ladder(units, switch=0.0):
    """Leg and arm resistances from LADDER_UNITS unit values, in the order legs u1..u7, b6..b0, term, then arms."""
    units = numpy.asarray(units, dtype=float)
    if units.shape != (LADDER_UNITS,):
        raise ValueError(f"the ladder takes {LADDER_UNITS} units, not {units.shape}")
    legs_end = (len(SWITCHED) + 1) * LEG_UNITS
    legs = units[:legs_end].reshape(-1, LEG_UNITS).sum(axis=1) + switch
    arms = units[legs_end:].reshape(-1, ARM_UNITS).sum(axis=1)
    return dict(zip(SWITCHED + ["term"], legs)), dict(zip(ARMS, arms))


def ideal_output(codes, v_cm, feedback, injection, lsb_current):
    """V_OUT = V_CM (1 + R_F / R_INJ) - R_F I_U (1023 - code)."""
    return v_cm * (1.0 + feedback / injection) - feedback * lsb_current * (FULL_SCALE - numpy.asarray(codes))


def linearity(outputs):
    """(INL, DNL) in LSB against the line through codes 0 and 1023; rows are draws."""
    outputs = numpy.atleast_2d(outputs)
    lsb = (outputs[:, -1:] - outputs[:, :1]) / FULL_SCALE
    if numpy.any(lsb <= 0) or not numpy.all(numpy.isfinite(outputs)):
        raise ValueError("the ramp does not rise from code 0 to code 1023")
    inl = (outputs - outputs[:, :1]) / lsb - CODES[: outputs.shape[1]]
    dnl = numpy.diff(outputs, axis=1) / lsb - 1.0
    return inl, dnl
