# ==============================================================================
# kitcell.py      Kit cell netlist read afresh for direct runs
# ==============================================================================

import re
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)

# resistors below this many ohms become zero-volt sources (KLU's accuracy)
SHORT_BELOW = 1e-3
OHMS = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class KitCellError(Exception):
    pass


def blocks_of(text):
    """Every subcircuit of a netlist as its joined card lines."""
    blocks, name = {}, None
    cards = []
    for raw in text.splitlines():
        if raw.startswith("+") and cards:
            cards[-1] += " " + raw[1:].strip()
        else:
            cards.append(raw.strip())
    for card in cards:
        match = SUBCKT.match(card)
        if match:
            name = match.group(1)
            blocks[name] = [card]
        elif name is not None:
            blocks[name].append(card)
            if card.lower().startswith(".ends"):
                name = None
    return blocks


def ohms(word):
    """A resistance with its SPICE scale suffix, such as 10.5 or 0.9m; None if it is none."""
    match = OHMS.match(word)
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def short(card):
    """A resistor card of under SHORT_BELOW ohms as a zero-volt source, else the card."""
    words = card.split()
    value = ohms(words[3]) if len(words) > 3 else None
    if value is None:
        raise KitCellError(f"resistor card '{card}' has no value in ohms")
    return f"v{words[0]} {words[1]} {words[2]} 0" if value < SHORT_BELOW else card


def cell_text(netlist, cell):
    """The cell and its called subcircuits, devices renamed M to N with W dropped.

    ngspice routes a device to an OSDI model only by the letter N, and BSIM-CMG
    sizes a fin device by nfin and refuses W. The kit's 10 micro-ohm resistors
    are written as shorts, as the prepared netlist writes them.
    """
    blocks = blocks_of(Path(netlist).read_text())
    if cell not in blocks:
        raise KitCellError(f"{cell} is not a subcircuit of {Path(netlist).name}")
    wanted, queue = [], [cell]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in blocks:
            raise KitCellError(f"{Path(netlist).name} calls {name} but does not define it")
        wanted.append(name)
        for card in blocks[name]:
            if card[:1] and card[0] in "xX":
                queue.append([word for word in card.split()
                              if "=" not in word and not word.startswith("$")][-1])
    lines = [f"* {cell} from {Path(netlist).name}, read for direct runs"]
    for name in wanted:
        for card in blocks[name]:
            if card.startswith("*") or not card:
                continue
            if card[:1] and card[0] in "mM":
                words = card.split()
                card = " ".join(["N" + words[0][1:]] + [word for word in words[1:]
                                 if not word.lower().startswith("w=") and not word.startswith("$")])
            elif card[:1] and card[0] in "rR":
                card = short(card)
            lines.append(card)
    return "\n".join(lines) + "\n"


def ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitCellError(f"{cell} has no .subckt line")
