"""Structural Verilog of a routed block: reading it and comparing two of them."""

import re
from dataclasses import dataclass, field

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(\[\s*\d+\s*\])?$")
CONSTANT = re.compile(r"^\d*'[bB][01xXzZ]+$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


@dataclass
class Port:
    direction: str
    name: str
    msb: int = None
    lsb: int = None

    def bits(self):
        """Bit names of the port, MSB first."""
        if self.msb is None:
            return [self.name]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{self.name}[{index}]" for index in range(self.msb, self.lsb + step, step)]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    module: str
    order: list
    ports: dict
    instances: dict


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def net_name(expression):
    """Canonical name of a connection: a net, a bus bit, a constant, or None when left open."""
    expression = expression.strip()
    if not expression:
        return None
    if CONSTANT.match(expression):
        return expression.lower()
    match = NET.match(expression)
    if not match:
        raise NetlistError(f"can't read the connection {expression!r}")
    base, index = match.groups()
    return unescape(base) + (f"[{index.strip('[] ')}]" if index else "")


def parse_declaration(direction, body, ports):
    msb = lsb = None
    match = RANGE.match(body)
    if match:
        msb, lsb, body = int(match.group(1)), int(match.group(2)), match.group(3)
    for name in body.split(","):
        name = name.strip()
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"can't read the {direction} declaration {name!r}")
        if direction != "wire":
            ports[unescape(name)] = Port(direction, unescape(name), msb, lsb)


def parse(text):
    """Reads one module of cell instances. Anything else (assign, behaviour, a second module) is an error."""
    body = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", body, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    if re.sub(r"\bmodule\b.*?\bendmodule\b", "", body, flags=re.S).strip():
        raise NetlistError("text outside the module")
    module, header, statements = modules[0]

    order = [unescape(name.strip()) for name in header.split(",") if name.strip()]
    ports, instances = {}, {}
    for statement in statements.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            parse_declaration(keyword, statement[len(keyword):].strip(), ports)
            continue
        if keyword in ("assign", "reg", "always", "initial", "supply0", "supply1", "tri"):
            raise NetlistError(f"{keyword} is not a cell instance: {statement[:60]!r}")
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if not match:
            raise NetlistError(f"can't read {statement[:60]!r}")
        cell, name, connections = match.groups()
        pins = {}
        for pin, expression in PIN.findall(connections):
            if unescape(pin) in pins:
                raise NetlistError(f"pin {pin} of {name} is connected twice")
            pins[unescape(pin)] = net_name(expression)
        if PIN.sub("", connections).replace(",", "").strip():
            raise NetlistError(f"can't read the connections of {name}: {connections[:60]!r}")
        name = unescape(name)
        if name in instances:
            raise NetlistError(f"instance {name} appears twice")
        instances[name] = Instance(unescape(cell), name, pins)

    missing = [name for name in order if name not in ports]
    if missing:
        raise NetlistError("ports without a direction: " + ", ".join(missing))
    return Netlist(unescape(module), order, {name: ports[name] for name in order}, instances)


def differences(committed, routed):
    """What differs between two netlists in ports, cells and connections."""
    found = []
    if committed.module != routed.module:
        found.append(f"module {committed.module} became {routed.module}")
    if committed.order != routed.order or committed.ports != routed.ports:
        found.append("the ports differ")
    for name in sorted(set(committed.instances) | set(routed.instances)):
        old, new = committed.instances.get(name), routed.instances.get(name)
        if old is None:
            found.append(f"{name} ({new.cell}) is new")
        elif new is None:
            found.append(f"{name} ({old.cell}) is gone")
        elif old.cell != new.cell:
            found.append(f"{name} was {old.cell}, is {new.cell}")
        elif old.pins != new.pins:
            changed = sorted(pin for pin in set(old.pins) | set(new.pins) if old.pins.get(pin) != new.pins.get(pin))
            found.append(f"{name} ({old.cell}) is connected differently on " + ", ".join(changed))
    return found
