# ==============================================================================
# nets.py      Nets and devices of an instance, as ngspice names them
# ==============================================================================

import re
from dataclasses import dataclass

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                   re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetError(Exception):
    pass


@dataclass
class Device:
    name: str
    terminals: list


@dataclass
class Resistor:
    name: str
    nets: tuple
    ohms: float


@dataclass
class Flat:
    nets: list
    devices: list
    resistors: list


def value(text, where):
    """A SPICE number with its scale suffix, such as 1.5k or 2e-08."""
    match = VALUE.match(text)
    if not match:
        raise NetError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cards(text):
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    return [card for card in joined if card and not card.startswith("*")]


def words(card):
    """Node and name words of a card, before any parameter or inline comment."""
    found = []
    for word in card.split():
        if word.startswith("$") or word.startswith(";"):
            break
        if "=" in word:
            break
        found.append(word)
    return found


def blocks_of(text):
    blocks, name = {}, None
    for card in cards(text):
        match = SUBCKT.match(card)
        if match:
            name = match.group(1).lower()
            if name in blocks:
                raise NetError(f"subcircuit {match.group(1)} is defined twice")
            blocks[name] = {"ports": match.group(2).lower().split(), "cards": []}
        elif card.lower().startswith(".ends"):
            name = None
        elif name is not None:
            blocks[name]["cards"].append(card)
    return blocks


def flatten(text, cell, instance="xdut"):
    """Every net inside an instance of cell, and its transistors with d, g, s, b nets.

    The instance's ports are taken to be wired to top-level nets of the same
    names, as the decks wire them. Inner nets are named instance.net and nets
    of a called subcircuit instance.call.net, in lower case, and a device N0
    of the cell is n.instance.n0, as ngspice prints them.
    """
    blocks = blocks_of(text)
    top = cell.lower()
    if top not in blocks:
        raise NetError(f"subcircuit {cell} is not in the netlist")
    nets, devices, resistors, seen = [], [], [], set()

    def walk(name, path, wiring, depth):
        if depth > 20:
            raise NetError(f"subcircuit {name} calls itself")
        for card in blocks[name]["cards"]:
            tokens = words(card)
            letter = tokens[0][0].lower()

            def net(node):
                node = node.lower()
                if node in wiring:
                    return wiring[node]
                full = f"{path}.{node}"
                if full not in seen:
                    seen.add(full)
                    nets.append(full)
                return full

            if letter == "n":
                if len(tokens) < 6:
                    raise NetError(f"device card '{card}' has fewer than four nodes and a model")
                devices.append(Device(f"n.{path}.{tokens[0].lower()}",
                                      [net(node) for node in tokens[1:5]]))
            elif letter == "m":
                raise NetError(f"device card '{card}' is an M card; ngspice sends only N cards "
                               "to the OSDI model")
            elif letter in "rc":
                if len(tokens) < 4:
                    raise NetError(f"card '{card}' has no two nodes and a value")
                ends = (net(tokens[1]), net(tokens[2]))
                if letter == "r":
                    ohms = value(tokens[3], f"resistor {tokens[0]} of {name}")
                    if ohms <= 0:
                        raise NetError(f"resistor {tokens[0]} of {name} is {tokens[3]} ohms")
                    resistors.append(Resistor(f"{path}.{tokens[0].lower()}", ends, ohms))
            elif letter == "x":
                master = tokens[-1].lower()
                if master not in blocks:
                    raise NetError(f"{name} calls {tokens[-1]}, which the netlist does not define")
                ports = blocks[master]["ports"]
                if len(tokens) - 2 != len(ports):
                    raise NetError(f"instance {tokens[0]} has {len(tokens) - 2} nodes for the "
                                   f"{len(ports)} ports of {tokens[-1]}")
                wired = {port: net(node) for port, node in zip(ports, tokens[1:-1])}
                walk(master, f"{path}.{tokens[0].lower()}", wired, depth + 1)
            else:
                raise NetError(f"card '{card}' of {name} is of no kind that a kit cell holds")

    wiring = {port: port for port in blocks[top]["ports"]}
    walk(top, instance, wiring, 0)
    if not devices:
        raise NetError(f"subcircuit {cell} holds no transistor")
    return Flat(nets, devices, resistors)
