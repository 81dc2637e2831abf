# ==============================================================================
# nets.py      Nets and devices of an instance, as ngspice names them
# ==============================================================================

import re
from dataclasses import dataclass

from .netlist import logical_lines, number

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)


class NetError(Exception):
    pass


@dataclass
class Device:
    name: str
    terminals: list
    # the model and parameters of the card, such as nmos_rvt L=2e-08 nfin=2
    model: str = ""


@dataclass
class Resistor:
    """A parasitic resistor; one of zero ohms is a short."""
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
    found = number(text)
    if found is None:
        raise NetError(f"{where}: '{text}' is not a number")
    return found


def cards(text):
    """Card lines with their continuations joined, without blanks and comments."""
    joined = (line.strip() for line in logical_lines(text))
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
                                      [net(node) for node in tokens[1:5]],
                                      " ".join(card.split("$")[0].split()[5:])))
            elif letter == "m":
                raise NetError(f"device card '{card}' is an M card; ngspice sends only N cards "
                               "to the OSDI model")
            elif letter in "rcv":
                if len(tokens) < 4:
                    raise NetError(f"card '{card}' has no two nodes and a value")
                ends = (net(tokens[1]), net(tokens[2]))
                if letter == "r":
                    ohms = value(tokens[3], f"resistor {tokens[0]} of {name}")
                    if ohms <= 0:
                        raise NetError(f"resistor {tokens[0]} of {name} is {tokens[3]} ohms")
                    resistors.append(Resistor(f"{path}.{tokens[0].lower()}", ends, ohms))
                elif letter == "v":
                    # a parasitic resistor written as a short, kept as one of zero ohms
                    if value(tokens[3], f"source {tokens[0]} of {name}") != 0:
                        raise NetError(f"source {tokens[0]} of {name} is {tokens[3]} volts, not "
                                       "a short")
                    resistors.append(Resistor(f"{path}.{tokens[0].lower()}", ends, 0.0))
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


def groups(flat):
    """Each inner net's group of nets joined by resistors, named by its first net in netlist order.

    A group that a resistor joins to a port net is named by the port; a
    group joined to two ports raises.
    """
    parent = {}

    def root(net):
        while net in parent:
            net = parent[net]
        return net

    order = {net: number for number, net in enumerate(flat.nets)}
    for resistor in flat.resistors:
        first, second = (root(net) for net in resistor.nets)
        if first == second:
            continue
        if first not in order and second not in order:
            raise NetError(f"resistor {resistor.name} joins the ports {first} and {second}")
        # a port net always names its group, else the first net in netlist order
        if first not in order or (second in order and order[first] < order[second]):
            parent[second] = first
        else:
            parent[first] = second
    return {net: root(net) for net in flat.nets}


def shorted(flat, cell, ports, instance="xdut"):
    """The cell with every resistor shorted and every capacitor left out, for DC solves.

    The parasitic resistors reach down to 10 micro-ohms, and a group of nets
    that they join, held from outside only through devices that are off,
    makes the matrix of a DC solve too ill-conditioned to solve that group's
    voltage to better than some mV. At rest they carry only leakage (pA
    through at most tens of ohms), so shorting them moves no net by more
    than about a nV. Returns the text of a subcircuit named CELL_dc with the
    given ports and its Flat, whose devices are those of flat in order and
    whose nets are the groups, named instance.gNNN.
    """
    group = groups(flat)
    inner = sorted({root for root in group.values() if root in group},
                   key=flat.nets.index)
    names = {root: f"{instance}.g{number:03d}" for number, root in enumerate(inner)}
    wanted = {port.lower() for port in ports}

    def node(net):
        net = group.get(net, net)
        if net in names:
            return names[net]
        if net not in wanted:
            raise NetError(f"net {net} is neither inner nor a port of {cell}")
        return net

    lines = [f"* {cell} with every resistor shorted and every capacitor left out, for DC",
             "* solves; generated by strobewave.nets.shorted from the kit netlist",
             f".subckt {cell}_dc {' '.join(port.lower() for port in ports)}"]
    devices = []
    for number, device in enumerate(flat.devices):
        if not device.model:
            raise NetError(f"device {device.name} has no model")
        terminals = [node(net) for net in device.terminals]
        short = [terminal.split(".", 1)[1] if "." in terminal else terminal
                 for terminal in terminals]
        lines.append(f"n{number} {' '.join(short)} {device.model}")
        devices.append(Device(f"n.{instance}.n{number}", terminals, device.model))
    lines.append(".ends")
    mapping = {net: node(net) for net in flat.nets}
    return "\n".join(lines) + "\n", Flat(list(names.values()), devices, []), mapping
