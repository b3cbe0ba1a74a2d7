#!/usr/bin/env python3
"""twigdac core layout: the rppd ladder with R_F and R_INJ, the 29 leg switches with their charge dummies and C_F, from the kit's PCells."""

import argparse
import os
import re
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech"
sys.path[:0] = [str(TECH / "klayout/python"), str(TECH / "klayout/python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# The kit's PyCell library writes each preprocessed module to a fixed name in the temporary folder
# and deletes it once loaded, so runs in parallel delete each other's files. Each run loads it from
# a folder of its own.
shared_temporary = tempfile.tempdir
with tempfile.TemporaryDirectory(prefix="twigdac-pycell-") as private:
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
    finally:
        tempfile.tempdir = shared_temporary

LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29, "Metal3": 30,
         "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}

# Sheet and via resistance of the kit's high-resistance corner, variant (hrhc) of
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech (Ohm per square, Ohm per via)
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021}
VIA = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
UNIT_OHM = 20.0e3          # one rppd unit with its heads, at typical

# Leg currents from the circuit: 0.6 V (REF at 0.85 V, VG and DUMP at 0.25 V) across a 160 kOhm unary leg,
# and the R-2R halving it for each binary leg. The termination carries what b0 carries.
UNARY_AMPS = 0.6 / 160e3
LEG_AMPS = {**{f"u{k}": UNARY_AMPS for k in range(1, 8)}, **{f"b{k}": UNARY_AMPS / 2 ** (7 - k) for k in range(7)},
            "term": UNARY_AMPS / 128}

# Array
UNIT = {"w": "1u", "l": "77.575u", "b": "0"}
BODY = 77.575             # rppd body; heads are Metal1 from 0.13 to 0.43 um beyond it
PITCH = 2.0               # column pitch
COLUMNS = 85              # dummy columns 0, 42 and 84
CENTRE = 42
X0 = 8.0                  # x of column 0
CENTRE_X = X0 + CENTRE * PITCH + 0.5   # the risers over the centre column and the taps of both buses
ROWS = 4                  # dummy row 0, active rows 1 and 2, dummy row 3
TRACK = 1.0               # channel track width (Metal2)
SPACE = 0.6               # space between tracks
STUB = (-0.2, 1.2)        # stub from a head to its track (Metal1), x from the unit's origin
HALF_STUBS = {+1: (-0.2, 0.35), -1: (0.65, 1.2)}  # where a column has different nets above and below
WIDE = {"ref": 4.0, **{f"n{k}": 3.0 for k in range(7)}, "vg": 3.0, "f_1": 3.0, "vss": 3.0, "out": 5.0}
WIDE_IN_CHANNEL = {(1, "out"): 3.0}   # OUT in channel 1 carries only the ninth of R_F's current that its string takes
VERTICAL = 2.0            # Metal3 width of the leg drops, the VG spine and the OUT wire
SPINE_BASE = 6.0          # the VG spine's width over dummy row 0
RISER_OFFSET = {"out": 7.0, "vss": -8.0}   # via stacks of the risers, clear of the spine
NEAR = {"vg", "f_1", "out", "vss"}         # R_F and R_INJ carry the largest currents: their tracks lie next to their heads
STACK_LENGTH = 6.0
BAND = 10.0               # the return of R_INJ over dummy row 0, on TopMetal1
SLAB = 5.4                # its landing on the VSS pin, left of the switch row

# Switch row, from the bottom edge up
PIN_HEIGHT = 1.0
TAP_LOW = 2.0             # substrate tie strips (ptap1, 1 um high)
SWITCH_Y = 5.5            # bottom of the switches' Activ
TAP_HIGH = 12.5
ROW0_Y = 15.0             # origin of dummy row 0
SWITCH = {"w": "20u", "l": "0.13u", "ng": "4"}
SWITCH_WIDTH = 2.34
FINGERS = [0.34, 0.85, 1.36, 1.87]   # gate poly, 0.13 wide
SOURCES = [0.07, 1.09, 2.11]         # Metal1 strips, 0.16 wide, 5 um high
DRAINS = [0.58, 1.60]
PAIR_GAP = 1.2
DUMMY_GAP = 4.1
CHARGE_DUMMY = {"w": "11u", "l": "0.13u", "ng": "2"}
CHARGE_DUMMY_WIDTH = 1.32
CHARGE_DUMMY_Y = SWITCH_Y - 0.5     # its 5.5 um fingers end level with the switches, clear of the drain bars
CHARGE_DUMMY_FINGERS = [0.34, 0.85]
CHARGE_DUMMY_STRIPS = [0.07, 0.58, 1.09]
CHARGE_DUMMY_GAP = 0.45
VG_BUS = (SWITCH_Y - 1.5, SWITCH_Y + 2.4)
DUMP_BUS = (SWITCH_Y + 3.0, SWITCH_Y + 6.9)
SOURCE_VIAS = {"vg": (0.3, 2.2), "dump": (3.1, 4.8)}   # along the source strips, above SWITCH_Y
DRAIN_BAR = (5.4, 6.2)

# Placement. Each 8-unit leg takes two column pairs (c, 82 - c) in both active rows, so its centroid is the
# array's centre. It starts at the mirror of its end pair, runs along channel 2 to the crossing pair's mirror,
# crosses the array in channel 0 and comes back along channel 2 to its end pair, above its switches.
# The crossing pairs were chosen so that every leg's links add up to nearly the same length.
LEGS = {  # leg: (end pair, crossing pair, side of its switches)
    "b0": (2, 1, "left"), "b2": (7, 5, "left"), "b4": (12, 6, "left"), "b6": (17, 13, "left"),
    "term": (22, 11, "left"), "u1": (27, 18, "left"), "u3": (32, 20, "left"), "u5": (37, 23, "left"),
    "b1": (4, 3, "right"), "b3": (9, 25, "right"), "b5": (14, 8, "right"), "u7": (19, 10, "right"),
    "u6": (24, 16, "right"), "u4": (29, 15, "right"), "u2": (34, 21, "right"),
}
# A 4-unit series arm takes one pair and crosses the array in channel 2: (pair, side of its start)
ARMS = {"n6": (36, "left"), "n5": (35, "right"), "n4": (33, "left"), "n3": (31, "right"),
        "n2": (30, "left"), "n1": (28, "right"), "n0": (26, "left")}
# R_F and R_INJ fill columns 38 to 46 about the dummy centre column, each group centred in x. Both groups have an
# odd count, so R_F sits 3 to 4 and R_INJ 5 to 4 in the two rows, the least offset in y that they allow. R_F's
# series unit and two parallel units lie in row 1, and its other two parallel units and its two-unit string in
# row 2; the string returns to OUT in channel 1. R_INJ's parallel units are a pair mirrored through the centre,
# and its string turns over its own columns, so that three of its links are straps in channel 1.
# Each entry is a string: (instances, places, channel of its first net).
MIDDLE = [
    (["xr_f_1"], [(1, 41)], 0),
    (["xr_f_2"], [(1, 40)], 1), (["xr_f_3"], [(1, 43)], 1), (["xr_f_4"], [(2, 41)], 1), (["xr_f_5"], [(2, 43)], 1),
    (["xr_f_6", "xr_f_7"], [(2, 40), (2, 46)], 1),
    (["xr_inj_a"], [(1, 46)], 0), (["xr_inj_b"], [(2, 38)], 2),
    ([f"xr_inj_{k}" for k in range(1, 8)], [(2, 45), (1, 45), (1, 44), (2, 44), (2, 39), (1, 39), (1, 38)], 2),
]
MIDDLE_DUMMIES = [(1, 42), (2, 42)]

# C_F
CAP = {"w": "25.9u", "l": "25.9u"}
CAP_SIZE = 25.9
CAP_X = X0 + 176.0
CAP_Y = 2.0


def mirror(column):
    return COLUMNS - 1 - column


def column_x(column):
    return X0 + column * PITCH


@dataclass
class Pin:
    net: str
    column: int
    side: int                  # +1 a head of the row above, -1 of the row below, 0 a wire from elsewhere
    kind: str = "head"         # head, drop, spine, riser, edge
    x: float = 0.0
    ohm: float = 0.0           # stub and vias from the head to the track


@dataclass
class Channel:
    """The routing space between rows index and index + 1: Metal2 tracks, Metal1 stubs to the heads."""
    index: int
    pins: dict = field(default_factory=lambda: defaultdict(list))
    tracks: dict = field(default_factory=dict)   # net: (y, width)
    straps: set = field(default_factory=set)
    ties: set = field(default_factory=set)       # columns whose dummy head is strapped to a dummy row
    base: float = 0.0


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.layers = {name: self.layout.layer(number, 0) for name, number in LAYER.items()}
        self.nets = read_resistors(ROOT / "spice/core.spice")
        self.units = {}        # (row, column): (instance, bottom net, top net)
        self.channels = [Channel(index) for index in range(ROWS - 1)]
        self.rows = []
        self.drops = {}        # leg: ohm from its last head to the switch drains
        self.taps = defaultdict(list)  # bus: (x, leg)
        self.buses = {}
        self.out_track = None
        self.edges = []        # (node, node, ohm, net) of the metal, for the two-terminal figures
        self.risers = {}       # net: (layer, [channel indices])

    # Drawing
    def box(self, layer, x1, y1, x2, y2):
        area = db.DBox(x1, y1, x2, y2)
        self.top.shapes(self.layers[layer]).insert(area)
        return area

    def vias(self, layer, area, size=0.19, space=0.22, margin=0.06):
        """Fill area with an array of cuts; returns how many."""
        def count(length, pitch):
            return max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
        pitch_x = pitch_y = size + space
        columns, rows = count(area.width(), pitch_x), count(area.height(), pitch_y)
        if columns > 3 and rows > 3:   # V1.b1 and Vn.b1: larger arrays need 0.29 um in one direction
            pitch_y = size + max(space, 0.29)
            rows = count(area.height(), pitch_y)
        left = round((area.center().x - ((columns - 1) * pitch_x + size) / 2) / 0.005) * 0.005
        bottom = round((area.center().y - ((rows - 1) * pitch_y + size) / 2) / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch_x, bottom + j * pitch_y
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, area, low, high):
        """Cuts and pads from metal low up to metal high over area; returns the Ohm of the cuts."""
        ohm = 0.0
        self.box(low, area.left, area.bottom, area.right, area.top)
        for index in range(METALS.index(low), METALS.index(high)):
            cut = CUTS[index]
            count = self.vias(cut, area, 0.42, 0.42, 0.42) if cut == "TopVia1" else self.vias(cut, area)
            ohm += VIA[cut] / count
            self.box(METALS[index + 1], area.left, area.bottom, area.right, area.top)
        return ohm

    def join(self, first, second, ohm, net):
        self.edges.append((first, second, ohm, net))

    def place(self, name, parameters, x, y):
        # Each instance gets its own static copy of the PCell, so that no two devices share a variant.
        variant = self.layout.create_cell(name, "SG13_dev", parameters)
        cell = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def pin(self, layer, text, area):
        number = LAYER[layer]
        self.top.shapes(self.layout.layer(number, 2)).insert(area)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, area.center().x, area.center().y))

    # Placement
    def string(self, names, places, channel):
        """Units in series: the net that joins two units lies in the channel that their heads share."""
        entry = self.nets[names[0]][0]
        for name, (row, column) in zip(names, places):
            first, second = self.nets[name]
            other = second if first == entry else first
            if channel == row - 1:
                self.units[row, column] = (name, entry, other)
                channel = row
            else:
                self.units[row, column] = (name, other, entry)
                channel = row - 1
            entry = other

    def arrange(self):
        for leg, (end, cross, side) in LEGS.items():
            columns = [mirror(end), mirror(end), mirror(cross), mirror(cross), cross, cross, end, end]
            columns = columns if side == "left" else [mirror(column) for column in columns]
            self.string([f"xr_{leg}_{k}" for k in range(1, 9)], list(zip([1, 2, 2, 1, 1, 2, 2, 1], columns)), 0)
            self.channels[0].pins[f"leg_{leg}"].append(Pin(f"leg_{leg}", columns[-1], 0, "drop"))
        for arm, (pair, side) in ARMS.items():
            columns = [pair, pair, mirror(pair), mirror(pair)]
            columns = columns if side == "left" else [mirror(column) for column in columns]
            self.string([f"xr_{arm}_{k}" for k in range(1, 5)], list(zip([1, 2, 2, 1], columns)), 0)
        for names, places, channel in MIDDLE:
            self.string(names, places, channel)
        if len(self.units) != len(self.nets):
            sys.exit(f"{len(self.units)} units placed, but the schematic holds {len(self.nets)}")
        for row in range(ROWS):
            for column in range(COLUMNS):
                if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
                    self.units[row, column] = ("dummy", "vss", "vss")

        # Dummies among R_F and R_INJ: the head that faces a dummy row is strapped to it, the other joins VSS
        for row, column in MIDDLE_DUMMIES:
            self.units[row, column] = ("dummy", "vss", "vss")
            outer, inner = (0, 1) if row == 1 else (2, 1)
            self.channels[outer].ties.add(column)
            self.channels[inner].pins["vss"].append(Pin("vss", column, +1 if row == 2 else -1))

        # Heads and wires that reach the channels
        for (row, column), (name, bottom, top) in self.units.items():
            if name != "dummy":
                self.channels[row - 1].pins[bottom].append(Pin(bottom, column, +1))
                self.channels[row].pins[top].append(Pin(top, column, -1))
        self.channels[0].pins["ref"].append(Pin("ref", -4, 0, "edge"))
        self.channels[0].pins["out"].append(Pin("out", None, 0, "edge", x=CAP_X + CAP_SIZE / 2))

        # Nets that cross an active row do so over the dummy centre column: VG on Metal3, OUT on TopMetal1,
        # and R_INJ's return on Metal4 and Metal5 down to its own band to the VSS pin. Each is tapped in every
        # channel that holds its heads, VG and OUT in channel 0 too for the bus and the wire to C_F.
        for net, layer in (("vg", "Metal3"), ("out", "TopMetal1"), ("vss", "Metal5")):
            indices = {channel.index for channel in self.channels
                       if any(pin.kind == "head" for pin in channel.pins.get(net, []))}
            self.risers[net] = (layer, sorted(indices | ({0} if net != "vss" else set())))
            for index in self.risers[net][1]:
                kind, x = ("spine", CENTRE_X) if net == "vg" else ("riser", CENTRE_X + RISER_OFFSET[net])
                self.channels[index].pins[net].append(Pin(net, None, 0, kind, x=x))

    # Channel routing
    def assign_tracks(self, channel):
        """Left-edge packing of one track per net, except nets that a single strap or drop can join."""
        spans = []
        for net, pins in channel.pins.items():
            for pin in pins:
                pin.x = pin.x if pin.column is None else column_x(pin.column) + 0.5
            if len(pins) == 2 and len({pin.column for pin in pins}) == 1 and {pin.kind for pin in pins} <= {"head", "drop"}:
                channel.straps.add(net)
                continue

            # A track's span takes in the Metal2 pads of its via stacks
            reach = [STACK_LENGTH / 2 if pin.kind == "riser" else SPINE_BASE / 2 if pin.kind == "spine" and channel.index == 0
                     else VERTICAL / 2 if pin.kind == "spine" else 0.7 for pin in pins]
            spans.append((min(pin.x - extent for pin, extent in zip(pins, reach)),
                          max(pin.x + extent for pin, extent in zip(pins, reach)), net))
        slots = []
        for left, right, net in sorted(spans):
            width = WIDE_IN_CHANNEL.get((channel.index, net), WIDE.get(net, TRACK))
            slot = next((slot for slot in slots if slot["end"] + SPACE < left and slot["width"] == width), None)
            if slot is None:
                slot = {"end": right, "width": width, "nets": []}
                slots.append(slot)
            slot["end"] = right
            slot["nets"].append(net)
        near = [slot for slot in slots if NEAR & set(slot["nets"])]
        far = [slot for slot in slots if slot not in near]
        return far + near if channel.index == 0 else near + far

    def stack_rows(self):
        y = ROW0_Y
        for index, channel in enumerate(self.channels):
            self.rows.append(y)
            slots = self.assign_tracks(channel)
            channel.base = y + BODY + 0.43 + 0.5
            track = channel.base + (1.8 if index == 0 else 0.0)   # room for the drop pads in channel 0
            for slot in slots:
                for net in slot["nets"]:
                    channel.tracks[net] = (track, slot["width"])
                track += slot["width"] + SPACE
            y = (track - SPACE if slots else track) + 0.5 + 0.43
        self.rows.append(y)

    def draw_channel(self, channel):
        lower, upper = self.rows[channel.index], self.rows[channel.index + 1]
        head = {+1: upper - 0.13, -1: lower + BODY + 0.13}
        nets_at = defaultdict(set)
        for net, pins in channel.pins.items():
            for pin in pins:
                if pin.kind == "head":
                    nets_at[pin.column].add(net)
        split = {column for column, nets in nets_at.items() if len(nets) > 1}

        for column in channel.ties:
            x = column_x(column)
            self.box("Metal1", x + STUB[0], head[-1], x + STUB[1], head[+1])

        for net, pins in channel.pins.items():
            if any(pin.kind == "drop" for pin in pins):
                self.draw_drop(channel, next(pin for pin in pins if pin.kind == "head"), head[+1])
                continue
            if net in channel.straps:
                x = column_x(pins[0].column)
                strap = self.box("Metal1", x + STUB[0], head[-1], x + STUB[1], head[+1])
                for pin in pins:
                    pin.ohm = SHEET["Metal1"] * strap.height() / strap.width()
                self.join(self.head_node(channel, pins[0]), self.head_node(channel, pins[1]), pins[0].ohm, net)
                continue
            y, width = channel.tracks[net]
            xs = [pin.x for pin in pins]
            left, right = min(xs) - 0.7, max(xs) + 0.7
            track = self.box("Metal2", left, y, right, y + width)
            for pin in pins:
                if pin.kind == "head":
                    x = column_x(pin.column)
                    low, high = HALF_STUBS[pin.side] if pin.column in split else STUB
                    end = y if pin.side > 0 else y + width
                    self.box("Metal1", x + low, end, x + high, head[pin.side])
                    cuts = self.vias("Via1", db.DBox(x + low, y, x + high, y + width))
                    pin.ohm = SHEET["Metal1"] * abs(head[pin.side] - (y + width / 2)) / (high - low) + VIA["Via1"] / cuts
                elif pin.kind == "spine":
                    reach = SPINE_BASE / 2 if channel.index == 0 else VERTICAL / 2
                    area = self.box("Metal2", pin.x - reach, y, pin.x + reach, y + width)
                    cuts = self.vias("Via2", area)
                    self.join(("riser", net, channel.index), ("track", channel.index, net, pin.x), VIA["Via2"] / cuts, net)
                elif pin.kind == "riser":
                    self.draw_jog(channel, pin, y, width)
            self.track_edges(channel, net, pins, y, width)
            if net == "ref":
                self.pin("Metal2", "ref", db.DBox(left, y, left + 1.0, y + width))
            if net == "out" and channel.index == 0:
                self.out_track = track

    def draw_jog(self, channel, pin, y, width):
        """A via stack on the track and a jog on the riser's own metal to the centre column."""
        layer = self.risers[pin.net][0]
        area = db.DBox(pin.x - STACK_LENGTH / 2, y, pin.x + STACK_LENGTH / 2, y + width)
        ohm = self.stack(area, "Metal2", layer)
        low, high = min(area.left, CENTRE_X - VERTICAL / 2), max(area.right, CENTRE_X + VERTICAL / 2)
        layers = ["Metal4", "Metal5"] if pin.net == "vss" else [layer]
        for metal in layers:
            self.box(metal, low, y, high, y + width)
        ohm += SHEET[layer] / len(layers) * abs(pin.x - CENTRE_X) / width
        self.join(("track", channel.index, pin.net, pin.x), ("riser", pin.net, channel.index), ohm, pin.net)

    def head_node(self, channel, pin):
        """A unit's head: (head, row, column, 0 for the bottom head or 1 for the top one)."""
        return ("head", channel.index + 1, pin.column, 0) if pin.side > 0 else ("head", channel.index, pin.column, 1)

    def track_edges(self, channel, net, pins, y, width):
        """The track as a chain of its pins' places, each head on its own stub."""
        places = sorted({pin.x for pin in pins})
        for left, right in zip(places, places[1:]):
            self.join(("track", channel.index, net, left), ("track", channel.index, net, right),
                      SHEET["Metal2"] * (right - left) / width, net)
        for pin in pins:
            if pin.kind == "head":
                self.join(self.head_node(channel, pin), ("track", channel.index, net, pin.x), pin.ohm, net)

    def draw_drop(self, channel, pin, head):
        """A leg's last head, straight down over dummy row 0 to the drains of its switch pair."""
        x = column_x(pin.column)
        pad = self.box("Metal2", x + STUB[0], channel.base, x + STUB[1], channel.base + 1.2)
        self.box("Metal1", x + STUB[0], pad.bottom, x + STUB[1], head)
        middle = x + 0.5
        bar = self.box("Metal2", middle - VERTICAL / 2, SWITCH_Y + DRAIN_BAR[0],
                       middle + VERTICAL / 2, SWITCH_Y + DRAIN_BAR[1])
        self.box("Metal3", bar.left, bar.bottom, bar.right, pad.top)
        ohm = SHEET["Metal1"] * (head - pad.center().y) / pad.width() + SHEET["Metal3"] * (pad.top - bar.bottom) / VERTICAL
        for area in (pad, bar):
            ohm += VIA["Via1"] / self.vias("Via1", area) + VIA["Via2"] / self.vias("Via2", area)
        self.drops[pin.net[4:]] = ohm

    def draw_array(self):
        for row, column in self.units:
            self.place("rppd", UNIT, column_x(column), self.rows[row])
        for channel in self.channels:
            self.draw_channel(channel)

        # Dummy ring: both heads of every dummy on Metal1, tied to VSS
        left, right = column_x(0) + STUB[0], column_x(COLUMNS - 1) + STUB[1]
        for row in (0, ROWS - 1):
            for y in (self.rows[row] - 0.43, self.rows[row] + BODY + 0.13):
                self.box("Metal1", left, y, right, y + 0.3)
        for column in (0, COLUMNS - 1):
            x = column_x(column)
            self.box("Metal1", x + STUB[0], self.rows[0] - 0.43, x + STUB[1], self.rows[-1] + BODY + 0.43)

        # VG spine: wide over dummy row 0, then over the centre column to the VG tracks above
        tracks = [self.channels[index].tracks["vg"] for index in self.risers["vg"][1]]
        wide = self.box("Metal3", CENTRE_X - SPINE_BASE / 2, VG_BUS[0], CENTRE_X + SPINE_BASE / 2, sum(tracks[0]))
        self.box("Metal3", CENTRE_X - VERTICAL / 2, VG_BUS[0], CENTRE_X + VERTICAL / 2, sum(tracks[-1]))
        cuts = self.vias("Via3", db.DBox(wide.left, VG_BUS[0], wide.right, VG_BUS[1]))
        ohm = VIA["Via3"] / cuts + SHEET["Metal3"] * (tracks[0][0] + tracks[0][1] / 2 - sum(VG_BUS) / 2) / SPINE_BASE
        self.join("vg_pin", ("riser", "vg", 0), ohm, "vg")
        self.riser_edges("vg", SHEET["Metal3"])

        # OUT riser over the channels that hold OUT heads, down to channel 0
        tracks = [self.channels[index].tracks["out"] for index in self.risers["out"][1]]
        self.box("TopMetal1", CENTRE_X - VERTICAL / 2, tracks[0][0], CENTRE_X + VERTICAL / 2, sum(tracks[-1]))
        self.riser_edges("out", SHEET["TopMetal1"])

    def riser_edges(self, net, sheet):
        """The riser of a net over the centre column, from the tap of one channel to the next."""
        indices = self.risers[net][1]
        middles = [self.channels[index].tracks[net][0] + self.channels[index].tracks[net][1] / 2 for index in indices]
        for low, high, bottom, top in zip(indices, indices[1:], middles, middles[1:]):
            self.join(("riser", net, low), ("riser", net, high), sheet * (top - bottom) / VERTICAL, net)

    # Switch row
    def switch(self, x, gate, source):
        """One leg switch: gates joined below the fingers, sources up to the VG or DUMP bus."""
        self.place("nmos", SWITCH, x, SWITCH_Y)
        self.box("GatPoly", x + FINGERS[0] - 0.1, SWITCH_Y - 0.70, x + FINGERS[-1] + 0.23, SWITCH_Y - 0.18)
        for finger in FINGERS:
            self.box("Cont", x + finger - 0.015, SWITCH_Y - 0.52, x + finger + 0.145, SWITCH_Y - 0.36)
        self.box("Metal1", x + FINGERS[0] - 0.1, SWITCH_Y - 1.1, x + FINGERS[-1] + 0.23, SWITCH_Y - 0.31)
        if gate is None:
            return
        middle = x + SWITCH_WIDTH / 2
        self.vias("Via1", db.DBox(middle - 0.3, SWITCH_Y - 1.1, middle + 0.3, SWITCH_Y - 0.31))
        self.box("Metal2", middle - 0.3, 0.0, middle + 0.3, SWITCH_Y - 0.31)
        self.pin("Metal2", gate, db.DBox(middle - 0.3, 0.0, middle + 0.3, PIN_HEIGHT))
        self.bus_strips(x, SOURCES, source)
        for strip in DRAINS:
            self.box("Metal1", x + strip, SWITCH_Y + 5.0, x + strip + 0.16, SWITCH_Y + DRAIN_BAR[1])

    def charge_dummy(self, x, bus, joined):
        """A half-size switch with drain and source on bus, its gate joined on Metal1 to the switch whose gate strap starts at joined."""
        y = CHARGE_DUMMY_Y
        self.place("nmos", CHARGE_DUMMY, x, y)
        fingers = [x + finger for finger in CHARGE_DUMMY_FINGERS]
        self.box("GatPoly", fingers[0] - 0.1, y - 0.70, fingers[-1] + 0.23, y - 0.18)
        for finger in fingers:
            self.box("Cont", finger - 0.015, y - 0.52, finger + 0.145, y - 0.36)
        self.box("Metal1", fingers[0] - 0.1, y - 1.1, fingers[-1] + 0.23, y - 0.31)
        self.box("Metal1", min(fingers[0], joined) - 0.1, SWITCH_Y - 1.1, max(fingers[-1], joined) + 0.23, y - 0.31)
        self.bus_strips(x, CHARGE_DUMMY_STRIPS, bus)

    def bus_strips(self, x, strips, bus):
        """Via stacks from the source strips of a device at x up to the Metal4 bus."""
        low, high = (SWITCH_Y + offset for offset in SOURCE_VIAS[bus])
        for strip in strips:
            centre = x + strip + 0.08
            area = db.DBox(centre - 0.145, low, centre + 0.145, high)
            for layer in ("Metal1", "Metal2", "Metal3"):
                self.box(layer, area.left, area.bottom, area.right, area.top)
            for layer in ("Via1", "Via2", "Via3"):
                self.vias(layer, area)

    def draw_switches(self):
        xs = []
        for leg, (end, cross, side) in LEGS.items():
            middle = column_x(end if side == "left" else mirror(end)) + 0.5
            sum_x, dump_x = middle - PAIR_GAP / 2 - SWITCH_WIDTH, middle + PAIR_GAP / 2
            if leg != "term":
                self.switch(sum_x, f"sum_{leg}", "vg")
                self.taps["vg"].append((sum_x + SWITCH_WIDTH / 2, leg))

                # Charge dummies outside the pair: on DUMP gated by sum, on VG gated by dump
                self.charge_dummy(sum_x - CHARGE_DUMMY_GAP - CHARGE_DUMMY_WIDTH, "dump", sum_x + FINGERS[-1])
                self.charge_dummy(dump_x + SWITCH_WIDTH + CHARGE_DUMMY_GAP, "vg", dump_x + FINGERS[0])
            self.switch(dump_x, "term" if leg == "term" else f"dump_{leg}", "dump")
            self.taps["dump"].append((dump_x + SWITCH_WIDTH / 2, leg))
            first = sum_x + DRAINS[0] if leg != "term" else middle - VERTICAL / 2 - 0.2
            self.box("Metal1", first, SWITCH_Y + DRAIN_BAR[0], dump_x + DRAINS[1] + 0.16, SWITCH_Y + DRAIN_BAR[1])
            xs += [sum_x, dump_x]

        # Dummy switches at both ends, every terminal on VSS
        ends = [min(xs) - DUMMY_GAP - SWITCH_WIDTH, max(xs) + SWITCH_WIDTH + DUMMY_GAP]
        for x in ends:
            self.switch(x, None, None)
            self.box("Metal1", x, TAP_LOW + 0.08, x + SWITCH_WIDTH, TAP_HIGH + 0.92)

        # Substrate ties around the row, joined to the dummy ring
        left, right = ends[0] - 2.0, ends[1] + SWITCH_WIDTH + 2.0
        for y in (TAP_LOW, TAP_HIGH):
            self.place("ptap1", {"w": f"{right - left:.3f}u", "l": "1u"}, left, y)
        for x in (left, right - 1.0):
            self.place("ptap1", {"w": "1u", "l": f"{TAP_HIGH - TAP_LOW - 2.0:.3f}u"}, x, TAP_LOW + 1.5)
            self.box("Metal1", x, TAP_LOW + 0.08, x + 1.0, self.rows[0] - 0.13)
        self.box("Metal1", left, self.rows[0] - 0.43, right, self.rows[0] - 0.13)
        self.pin("Metal1", "vss", db.DBox(left, TAP_LOW + 0.08, left + 1.0, TAP_LOW + 0.92))
        self.pin_left = left

        # VG and DUMP buses over the row, tapped at the array's centre
        self.buses = {"vg": self.box("Metal4", left, VG_BUS[0], CAP_X - 1.2, VG_BUS[1]),
                      "dump": self.box("Metal4", left, DUMP_BUS[0], right, DUMP_BUS[1])}
        self.pin("Metal4", "vg", db.DBox(CENTRE_X - 1.0, VG_BUS[0], CENTRE_X + 1.0, VG_BUS[1]))
        self.pin("Metal4", "dump", db.DBox(CENTRE_X - 1.0, DUMP_BUS[0], CENTRE_X + 1.0, DUMP_BUS[1]))

    # C_F, top plate (MIM, TopMetal1) to VG, bottom plate (Metal5) to OUT
    def draw_capacitor(self):
        self.place("cmim", CAP, CAP_X, CAP_Y)
        island = db.DBox(CAP_X - 5.0, VG_BUS[0], CAP_X - 1.2, VG_BUS[1])
        self.box("TopMetal1", island.left, island.bottom, CAP_X + 1.0, island.top)
        self.box("Metal5", island.left, island.bottom, island.right, island.top)
        self.vias("TopVia1", island, size=0.42, space=0.42, margin=0.42)
        self.vias("Via4", island)
        x = next(pin.x for pin in self.channels[0].pins["out"] if pin.kind == "edge")
        top = self.out_track.top
        landing = self.box("Metal4", x - VERTICAL / 2, CAP_Y + CAP_SIZE - 6.0, x + VERTICAL / 2, CAP_Y + CAP_SIZE - 2.0)
        self.box("Metal3", landing.left, landing.bottom, landing.right, top)
        area = self.box("Metal2", x - VERTICAL / 2, self.out_track.bottom, x + VERTICAL / 2, top)
        cuts = self.vias("Via2", area)
        self.join(("track", 0, "out", x), "out_pin", VIA["Via2"] / cuts, "out")
        self.vias("Via3", landing)
        self.vias("Via4", landing)
        self.pin("Metal3", "out", db.DBox(landing.left, top - 4.0, landing.right, top))

    def draw_return(self):
        """R_INJ's return: Metal4 and Metal5 over the centre column, a TopMetal1 band over dummy row 0 and down
        beside the switch row, and a via stack onto the VSS pin."""
        indices = self.risers["vss"][1]
        high = self.channels[indices[-1]].tracks["vss"]
        band = self.box("TopMetal1", self.pin_left - SLAB - 0.6, self.rows[0] + BODY - 2.0 - BAND,
                        CENTRE_X + SPINE_BASE / 2, self.rows[0] + BODY - 2.0)

        # Wide up to channel 0's VSS track, or through channel 0 where it has none
        low = self.channels[0].tracks.get("vss", (self.rows[1] - 0.93 - 3.0, 3.0))
        for layer in ("Metal4", "Metal5"):
            self.box(layer, CENTRE_X - VERTICAL / 2, band.bottom, CENTRE_X + VERTICAL / 2, sum(high))
            self.box(layer, CENTRE_X - SPINE_BASE / 2, band.bottom, CENTRE_X + SPINE_BASE / 2, sum(low))
        landing = self.box("Metal4", CENTRE_X - SPINE_BASE / 2, band.bottom, CENTRE_X + SPINE_BASE / 2, band.top)
        ohm = self.stack(landing, "Metal4", "TopMetal1")
        sheet = SHEET["Metal4"] / 2
        self.riser_edges("vss", sheet)
        base = ("riser", "vss", 0)
        if indices[0] != 0:
            first = self.channels[indices[0]].tracks["vss"]
            self.join(("riser", "vss", indices[0]), base,
                      sheet * (first[0] + first[1] / 2 - low[0] - low[1] / 2) / VERTICAL, "vss")
        self.join(base, "band", sheet * (low[0] + low[1] / 2 - band.center().y) / SPINE_BASE + ohm, "vss")

        # Down beside the switch row onto the pin's own Metal1
        slab = db.DBox(band.left, TAP_LOW + 0.08, self.pin_left - 0.6, ROW0_Y - 1.0)
        self.box("TopMetal1", slab.left, slab.bottom, slab.right, band.top)
        self.box("Metal1", slab.left, slab.bottom, self.pin_left + 1.0, slab.top)
        ohm = self.stack(slab, "Metal1", "TopMetal1")
        ohm += SHEET["TopMetal1"] * ((band.center().x - slab.center().x) / band.height()
                                     + (band.center().y - slab.center().y) / slab.width())
        self.join("band", "vss_pin", ohm, "vss")

    def build(self):
        self.arrange()
        self.stack_rows()
        self.draw_array()
        self.draw_switches()
        self.draw_capacitor()
        self.draw_return()
        return self

    # Wire resistance
    def path(self, net, first, second):
        """Ohm between two pins of a net: a strap, or two stubs and the track between them."""
        channel = next(channel for channel in self.channels if net in channel.straps | channel.tracks.keys())
        if net in channel.straps:
            return first.ohm
        return first.ohm + second.ohm + SHEET["Metal2"] * abs(first.x - second.x) / channel.tracks[net][1]

    def head_pin(self, net, name):
        row, column = next(place for place, unit in self.units.items() if unit[0] == name)
        for channel in self.channels:
            for pin in channel.pins.get(net, []):
                if pin.kind == "head" and pin.column == column and channel.index in (row - 1, row):
                    return pin
        raise KeyError((net, name))

    def links(self):
        """Each leg's metal: its start join, the links between its units, and its drop to the switch pair."""
        found = {}
        for leg in LEGS:
            names = [f"xr_{leg}_{k}" for k in range(1, 9)]
            ohm = self.drops[leg]
            for name, following in zip(names, names[1:]):
                net = self.nets[name][1]
                ohm += self.path(net, self.head_pin(net, name), self.head_pin(net, following))
            start = self.nets[names[0]][0]
            if start == "ref":
                source = next(pin for pin in self.channels[0].pins["ref"] if pin.kind == "edge")
            else:
                source = self.head_pin(start, f"xr_{start}_4")   # the end of the series arm that feeds it
            found[leg] = ohm + self.path(start, self.head_pin(start, names[0]), source)
        return found

    def bus_drops(self):
        """Largest drop along each bus from a leg's switch to the centre tap, every leg switched onto that bus."""
        found = {}
        for bus, taps in self.taps.items():
            width = self.buses[bus].height()
            for x, leg in taps:
                volts = sum(LEG_AMPS[other] * SHEET["Metal4"] * min(abs(x - CENTRE_X), abs(at - CENTRE_X)) / width
                            for at, other in taps if (at - CENTRE_X) * (x - CENTRE_X) > 0)
                found[bus] = max(found.get(bus, 0.0), volts)
        return found

    def ref_drop(self):
        """Drop along the REF track from its pin to each leg and arm that it feeds."""
        pins = self.channels[0].pins["ref"]
        edge = next(pin.x for pin in pins if pin.kind == "edge")
        width = self.channels[0].tracks["ref"][1]
        feeds = [pin.x for pin in pins if pin.kind == "head"]
        return max(sum(UNARY_AMPS * SHEET["Metal2"] * min(x - edge, at - edge) / width for at in feeds) for x in feeds)

    def metal(self, names, first, second, ideal=()):
        """Metal resistance in series with the units named, between two nodes; the nets in ideal count as 0 Ohm."""
        units = [(("head", row, column, 0), ("head", row, column, 1), UNIT_OHM)
                 for (row, column), (name, bottom, top) in self.units.items() if name in names]
        wires = [(a, b, 0.0 if net in ideal else ohm) for a, b, ohm, net in self.edges]
        bare = [(a, b, 0.0) for a, b, ohm, net in self.edges]
        return resistance(wires + units, first, second) - resistance(bare + units, first, second)

    def terminal(self, name, net):
        row, column = next(place for place, unit in self.units.items() if unit[0] == name)
        return ("head", row, column, self.units[row, column][1:].index(net))

    def arms(self):
        """Each series arm's metal: its start join and the links between its units."""
        found, previous = {}, ("track", 0, "ref", next(pin.x for pin in self.channels[0].pins["ref"] if pin.kind == "edge"))
        for arm in ARMS:
            names = [f"xr_{arm}_{k}" for k in range(1, 5)]
            end = self.terminal(names[-1], arm)
            found[arm] = self.metal(names, previous, end)
            previous = end
        return found

    def report(self):
        links = self.links()
        for leg, ohm in links.items():
            print(f"link_{leg}_ohm = {ohm:.2f}")
        print(f"link_max_ohm = {max(links.values()):.2f}")
        print(f"link_spread_ohm = {max(links.values()) - min(links.values()):.2f}")
        drops = self.bus_drops()
        print(f"vg_bus_drop_mv = {drops['vg'] * 1e3:.4f}")
        print(f"dump_bus_drop_mv = {drops['dump'] * 1e3:.4f}")
        print(f"bus_drop_mv = {max(drops.values()) * 1e3:.4f}")
        print(f"ref_drop_mv = {self.ref_drop() * 1e3:.4f}")

        # Series metal of R_F, R_INJ and the arms, from the pins
        feedback = [name for name in self.nets if name.startswith("xr_f_")]
        injection = [name for name in self.nets if name.startswith("xr_inj_")]
        rf = self.metal(feedback, "vg_pin", "out_pin")
        inj = self.metal(injection, "vg_pin", "vss_pin")
        print(f"rf_metal_ohm = {rf:.2f}")
        print(f"out_wire_ohm = {rf - self.metal(feedback, 'vg_pin', 'out_pin', ideal={'out'}):.2f}")
        print(f"inj_metal_ohm = {inj:.2f}")
        print(f"inj_return_ohm = {inj - self.metal(injection, 'vg_pin', 'vss_pin', ideal={'vss'}):.2f}")
        arms = self.arms()
        for arm, ohm in arms.items():
            print(f"arm_{arm}_ohm = {ohm:.2f}")
        print(f"arm_max_ohm = {max(arms.values()):.2f}")
        print(f"arm_spread_ohm = {max(arms.values()) - min(arms.values()):.2f}")


def resistance(edges, first, second):
    """Ohm between two nodes of a network of (node, node, ohm) edges; an edge of 0 Ohm joins its nodes."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohm in edges:
        if ohm < 0:
            raise ValueError(f"negative resistance {ohm} between {a} and {b}")
        if ohm == 0:
            parent[find(a)] = find(b)
    first, second = find(first), find(second)
    if first == second:
        return 0.0
    neighbours = defaultdict(list)
    for a, b, ohm in edges:
        if ohm > 0:
            neighbours[find(a)].append((find(b), 1.0 / ohm))
            neighbours[find(b)].append((find(a), 1.0 / ohm))

    # Only the part joined to the first node counts
    reached, queue = {first}, [first]
    while queue:
        for other, _ in neighbours[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if second not in reached:
        raise ValueError(f"no path from {first} to {second}")
    index = {node: k for k, node in enumerate(sorted(reached - {second}, key=repr))}
    matrix = numpy.zeros((len(index), len(index)))
    for node, k in index.items():
        for other, conductance in neighbours[node]:
            matrix[k, k] += conductance
            if other in index:
                matrix[k, index[other]] -= conductance
    current = numpy.zeros(len(index))
    current[index[first]] = 1.0
    return float(numpy.linalg.solve(matrix, current)[index[first]])


def read_resistors(path):
    """{instance: (first net, second net)} of every rppd unit in the schematic."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return {words[0]: (words[1], words[2]) for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("xr_") and "rppd" in words}


def wiring(path):
    """Wiring capacitance of each net in the extracted core, in fF."""
    text = Path(path).read_text()
    farads = defaultdict(float)
    for first, second, value in re.findall(r"(?m)^Cw\S* (\S+) (\S+) (\S+)", text):
        farads[first] += float(value)
        farads[second] += float(value)
    missing = [net for net in ["vg", "dump", *(f"leg_{leg}" for leg in LEGS)] if net not in farads]
    if not re.search(r"(?m)^\.subckt core ", text) or missing:
        lacking = ", ".join(missing) or "a subcircuit core"
        sys.exit(f"{path} is no extraction of this core: no wiring capacitance on {lacking}")
    return {net: value * 1e15 for net, value in farads.items()}


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(TECH / "klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 1200)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true", help="print the wire resistance figures and write nothing")
    parser.add_argument("--netlist", help="the extracted core, whose wiring capacitance on VG and DUMP is printed too")
    parser.add_argument("--out", help="folder for core.gds and core_layout.png, instead of build/ and doc/")
    arguments = parser.parse_args()
    core = Core().build()
    core.report()
    if arguments.netlist:
        found = wiring(arguments.netlist)
        print(f"vg_wiring_ff = {found['vg']:.1f}")
        print(f"dump_wiring_ff = {found['dump']:.1f}")
    if not arguments.report:
        gds, png = ROOT / "build/core.gds", ROOT / "doc/core_layout.png"
        if arguments.out:
            gds, png = Path(arguments.out) / "core.gds", Path(arguments.out) / "core_layout.png"
        gds.parent.mkdir(parents=True, exist_ok=True)
        core.layout.write(str(gds))
        picture(gds, png)


if __name__ == "__main__":
    main()
