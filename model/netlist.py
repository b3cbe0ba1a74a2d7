"""Resistor networks read from the SPICE netlists that signoff supplies."""

import math
import re

import numpy

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """A netlist lacks a cell, a node or a device, or a value can't be read."""


def number(text):
    """A SPICE number such as 77.575u or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match[1]) * SUFFIX.get(match[2], 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def subcircuit(text, name):
    """The instance lines of subcircuit name, with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\s*\+", " ", text)
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line.split("$")[0].strip())
    raise NetlistError(f"no complete subcircuit {name}")


def ports(text, name):
    """The port names of subcircuit name, in order."""
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


def instances(lines, cell, port_names):
    """[(instance, {port: node})] of every instance of cell among lines."""
    found = []
    for line in lines:
        words = line.split()
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or not positional or positional[-1] != cell:
            continue
        if len(positional) - 1 != len(port_names):
            raise NetlistError(f"{words[0]} has {len(positional) - 1} nodes, and {cell} has {len(port_names)} ports")
        found.append((words[0].lower(), dict(zip(port_names, positional[:-1]))))
    return found


def resistors(lines, model="rppd"):
    """[(first node, second node, width, length, multiplier)] of every instance of model."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1].lower() != model:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        nodes = positional[:-1]
        if len(nodes) < 2 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"unreadable {model} instance: {line!r}")
        found.append((nodes[0].lower(), nodes[1].lower(), number(parameters["w"]), number(parameters["l"]),
                      number(parameters.get("m", "1"))))
    return found


def sizes(devices):
    """Distinct (width, length) pairs, rounded to 1 nm."""
    return sorted({(round(width, 9), round(length, 9)) for _, _, width, length, _ in devices})


class Network:
    """The resistors that join two nodes, each its own device; nodes that reach neither terminal are left out."""

    def __init__(self, devices, first, second):
        self.first, self.second = first.lower(), second.lower()
        devices = [device for device in devices if device[0] != device[1]]
        nodes = {node for device in devices for node in device[:2]}
        for node in (self.first, self.second):
            if node not in nodes:
                raise NetlistError(f"no resistor reaches node {node}")
        reached, frontier = {self.first}, [self.first]
        while frontier:
            node = frontier.pop()
            for a, b, *_ in devices:
                other = b if a == node else a if b == node else None
                if other is not None and other not in reached:
                    reached.add(other)
                    frontier.append(other)
        if self.second not in reached:
            raise NetlistError(f"nodes {self.first} and {self.second} are not joined by resistors")
        self.devices = [device for device in devices if device[0] in reached]
        self.index = {node: k for k, node in enumerate(sorted(reached - {self.second}))}

    def __len__(self):
        return len(self.devices)

    def ohms(self, by_size):
        """Each device's resistance, from the resistance of one unit of its size and its multiplier."""
        values = []
        for _, _, width, length, multiplier in self.devices:
            size = (round(width, 9), round(length, 9))
            if size not in by_size:
                raise NetlistError(f"no resistance known for a unit of w = {width:g}, l = {length:g}")
            values.append(by_size[size] / multiplier)
        return numpy.array(values)

    def resistance(self, ohms):
        """Resistance between the terminals with the devices at ohms, one value each: one ampere in, solved."""
        ohms = numpy.asarray(ohms, dtype=float)
        if ohms.shape != (len(self.devices),) or not numpy.all(numpy.isfinite(ohms)) or numpy.any(ohms <= 0):
            raise NetlistError(f"need {len(self.devices)} finite positive resistances")
        matrix = numpy.zeros((len(self.index), len(self.index)))
        for (a, b, *_), value in zip(self.devices, ohms):
            for here, there in ((a, b), (b, a)):
                if here in self.index:
                    matrix[self.index[here], self.index[here]] += 1.0 / value
                    if there in self.index:
                        matrix[self.index[here], self.index[there]] -= 1.0 / value
        current = numpy.zeros(len(self.index))
        current[self.index[self.first]] = 1.0
        return float(numpy.linalg.solve(matrix, current)[self.index[self.first]])
