# ==============================================================================
# netlist.py      Ngspice-ready subcircuit file of one kit cell
# ==============================================================================

import re
from pathlib import Path

from .kit import KitError, file_hash

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                   re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}

# A parasitic resistor below this many ohms is written as a zero-volt source.
# The kit joins nets by 10 micro-ohm resistors (251 of them, the next smallest
# being 31 milli-ohms), whose 1e5 S stamps beside the pS of nets held by
# leakage leave KLU's solution too coarse for Newton to meet its tolerances:
# DFFHQx4's holds with CLK low took 34 Newton iterations a time point against
# 2 with the resistors written as shorts. Such a resistor drops at most some
# nV, so the short moves no figure.
SHORT_BELOW = 1e-3


def logical_lines(text):
    """Card lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuits(text):
    blocks, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            current = tokens[1]
            if current in blocks:
                raise KitError(f"subcircuit {current} is defined twice")
            blocks[current] = [line]
            continue
        if current is None:
            continue
        blocks[current].append(line)
        if word == ".ends":
            current = None
    return blocks


def instance_master(line):
    tokens = [token for token in line.split() if "=" not in token and not token.startswith("$")]
    return tokens[-1]


def closure(blocks, cell):
    """The cell and every subcircuit that it calls, callers first."""
    if cell not in blocks:
        raise KitError(f"subcircuit {cell} is not in the netlist")
    order, pending = [cell], [cell]
    while pending:
        name = pending.pop(0)
        for line in blocks[name][1:]:
            if line[:1] in "xX":
                master = instance_master(line)
                if master not in blocks:
                    raise KitError(f"{name} calls {master}, which the netlist does not define")
                if master not in order:
                    order.append(master)
                    pending.append(master)
    return order


def device_card(line):
    """An M card renamed to N for OSDI, with W dropped (BSIM-CMG sizes by nfin)."""
    tokens = line.split()
    kept = [token for token in tokens[1:]
            if not token.lower().startswith("w=") and not token.startswith("$")]
    return " ".join(["N" + tokens[0][1:]] + kept)


def number(text):
    """A SPICE number with its scale suffix, such as 1.5k or 2e-08; None if it is none."""
    match = VALUE.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def short_card(line):
    """A resistor card below SHORT_BELOW as a zero-volt source, or None to keep it."""
    tokens = line.split()
    if len(tokens) < 4 or tokens[0][:1] not in "rR":
        return None
    ohms = number(tokens[3])
    if ohms is None:
        raise KitError(f"resistor card '{line}' has no value in ohms")
    if ohms >= SHORT_BELOW:
        return None
    return f"v{tokens[0]} {tokens[1]} {tokens[2]} 0"


def prepare(netlist, cell):
    source = Path(netlist)
    text = source.read_text()
    blocks = subcircuits(text)
    out = [f"* {cell} prepared for ngspice by strobewave.netlist",
           f"* source {source.name} sha256 {file_hash(source)}"]
    for name in closure(blocks, cell):
        for line in blocks[name]:
            if line[:1] in "mM":
                out.append(device_card(line))
            elif short := short_card(line):
                out.append(short)
            elif line.lstrip().startswith("*"):
                continue
            else:
                out.append(line)
        out.append("")
    return "\n".join(out) + "\n"


def write(netlist, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.sp"
    text = prepare(netlist, cell)
    if not target.exists() or target.read_text() != text:
        temporary = target.with_suffix(".tmp")
        temporary.write_text(text)
        temporary.replace(target)
    return target


def ports(netlist_text, cell):
    for line in logical_lines(netlist_text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise KitError(f"subcircuit {cell} is not in the netlist")
