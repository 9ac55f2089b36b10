# Flat view of a SPICE deck

import os
import re

from measure import MeasureError, data_path

GROUND = {"0", "gnd"}


class Instance:
    def __init__(self, path, cell, nodes):
        self.path = path
        self.cell = cell
        self.nodes = nodes

    def __repr__(self):
        return f"Instance({self.path}, {self.cell}, {self.nodes})"


def strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def logical_lines(path, seen=()):
    """Lines of a deck with its includes read in and continuations joined."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        with open(path, errors="replace") as file:
            raw = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for text in raw:
        text = strip_comment(text).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before any line")
            lines[-1] = lines[-1] + " " + text[1:].strip()
            continue
        lines.append(text)

    # Read includes in place, and leave the kit's .lib sections to the simulator
    result = []
    for text in lines:
        words = text.split()
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            result.extend(logical_lines(name, seen + (path,)))
        else:
            result.append(text)
    return result


def instance_nodes(words):
    # Nodes run up to the cell name, the last word before the first parameter
    body = words[1:]
    for position, word in enumerate(body):
        if "=" in word:
            body = body[:position]
            break

    # Drop a bipolar's area factor, then keep the terminals that the scan needs
    kind = words[0][0]
    if kind == "q":
        while body and re.fullmatch(r"[0-9.eE+-]+", body[-1]):
            body = body[:-1]
    if len(body) < 2:
        raise MeasureError(f"instance without nodes or cell: {' '.join(words)[:80]}")
    nodes, cell = body[:-1], body[-1]
    if kind == "m":
        nodes, cell = body[:4], body[4] if len(body) > 4 else cell
    if kind == "q":
        nodes = nodes[:3]
    return nodes, cell


class Deck:
    def __init__(self, name):
        self.path = data_path(name)
        self.subcircuits = {}
        self.globals = set(GROUND)
        self.top = []
        self.read()

    def read(self):
        current = None
        in_control = False
        for text in logical_lines(self.path):
            words = text.lower().split()
            keyword = words[0]

            # Skip the control section
            if keyword == ".control":
                in_control = True
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".end":
                break

            # Collect the definitions
            if keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{self.path}: .subckt {words[1]} inside .subckt {current[0]}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = (words[1], ports, [])
                continue
            if keyword == ".ends":
                if current is None:
                    raise MeasureError(f"{self.path}: .ends without .subckt")
                self.subcircuits[current[0]] = (current[1], current[2])
                current = None
                continue
            if keyword == ".global":
                self.globals.update(words[1:])
                continue

            # Keep devices that name nodes and a cell or model
            if keyword[0] in "xmq":
                (self.top if current is None else current[2]).append(words)
        if current is not None:
            raise MeasureError(f"{self.path}: .subckt {current[0]} has no .ends")

    def flatten(self, leaves=()):
        """Every instance of a cell that the deck does not define or that leaves lists."""
        found = []

        def walk(lines, prefix, mapping, depth):
            if depth > 30:
                raise MeasureError(f"{self.path}: hierarchy deeper than 30 levels at {prefix}")
            for words in lines:
                name = words[0]
                path = prefix + name
                nodes, cell = instance_nodes(words)
                real = [self.resolve(node, mapping, prefix) for node in nodes]

                # Stop at primitives, listed cells and cells that the deck does not define
                if name[0] in "mq" or cell in leaves or cell not in self.subcircuits:
                    found.append(Instance(path, cell, real))
                    continue
                ports, body = self.subcircuits[cell]
                if len(ports) != len(real):
                    raise MeasureError(f"{path}: {len(real)} nodes for the {len(ports)} ports of {cell}")
                walk(body, path + ".", dict(zip(ports, real)), depth + 1)

        walk(self.top, "", {}, 0)
        return found

    def resolve(self, node, mapping, prefix):
        if node in self.globals:
            return "0" if node in GROUND else node
        if node in mapping:
            return mapping[node]
        return prefix + node
