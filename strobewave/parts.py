# ==============================================================================
# parts.py      Parts of a cell description built apart
# ==============================================================================

import dataclasses

from .plan import PlanError

KINDS = ("arc", "constraint", "capacitance", "pulse_width", "leakage", "internal_power")

# internal power needs the arc runs' supply charge and the leakage of each state
NEEDS = {"internal_power": ("arc", "leakage")}


def described(cell):
    """Every part of a description, in build order."""
    found = []
    if cell.arcs:
        found.append("arc")
    for entry in cell.constraints:
        name = f"constraint:{entry['pin']}"
        if name not in found:
            found.append(name)
    if cell.capacitance:
        found.append("capacitance")
    if cell.pulse_widths:
        found.append("pulse_width")
    # every state of the function leaks, so every description has this part
    found.append("leakage")
    if cell.arcs or cell.internal_power:
        found.append("internal_power")
    return found


def parse(text):
    """A comma list of part names, such as arc,constraint:SI."""
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or any(not name for name in names):
        raise PlanError(f"parts '{text}' hold an empty name")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PlanError(f"parts '{text}' name {', '.join(twice)} twice")
    return names


def known(name):
    kind, colon, pin = name.partition(":")
    if kind == "constraint":
        return bool(colon and pin)
    return kind in KINDS and not colon


def select(cell, wanted=None):
    """The description restricted to the wanted parts.

    Returns the restricted cell, the parts built in build order and the name
    of every description entry left out. No wanted list means every part.
    """
    every = described(cell)
    wanted = list(every) if wanted is None else list(wanted)
    where = cell.path.name
    for name in wanted:
        if not known(name):
            raise PlanError(f"unknown part '{name}'; {where} has the parts {', '.join(every)}")
        if name not in every:
            raise PlanError(f"{where} has no part '{name}'; its parts are {', '.join(every)}")
    for name in wanted:
        lacking = [need for need in NEEDS.get(name, ()) if need not in wanted]
        if lacking:
            raise PlanError(f"part {name} needs {' and '.join(lacking)}, which "
                            f"{'is' if len(lacking) == 1 else 'are'} not selected")
    chosen = [name for name in every if name in wanted]

    def keep(part, entries):
        return list(entries) if part in chosen else []

    restricted = dataclasses.replace(
        cell,
        arcs=keep("arc", cell.arcs),
        constraints=[entry for entry in cell.constraints
                     if f"constraint:{entry['pin']}" in chosen],
        capacitance=keep("capacitance", cell.capacitance),
        pulse_widths=keep("pulse_width", cell.pulse_widths),
        internal_power=keep("internal_power", cell.internal_power),
        unbuilt=list(cell.unbuilt),
        ports=list(cell.ports),
    )
    return restricted, chosen, left_out(cell, chosen)


def left_out(cell, chosen):
    """Names of the description entries that the chosen parts do not build."""
    names = []
    if "arc" not in chosen:
        names += [f"arc {arc['related']} to {arc['pin']}" for arc in cell.arcs]
    for entry in cell.constraints:
        if f"constraint:{entry['pin']}" not in chosen:
            names.append(f"constraint of {entry['pin']} ({', '.join(entry['kinds'])})")
    if "capacitance" not in chosen:
        names += [f"capacitance of {entry['pin']}" for entry in cell.capacitance]
    if "pulse_width" not in chosen:
        names += [f"pulse_width of {entry['pin']}" for entry in cell.pulse_widths]
    if "leakage" not in chosen:
        names.append("leakage of every state")
    if "internal_power" not in chosen:
        names += [f"internal_power of arc {arc['related']} to {arc['pin']}" for arc in cell.arcs]
        names += [f"internal_power of {entry['pin']}" for entry in cell.internal_power]
    return names


def by_cell(entries):
    """Options of the form CELL=PARTS as a map from cell to its part names."""
    found = {}
    for entry in entries:
        cell, equals, text = entry.partition("=")
        if not equals or not cell.strip():
            raise PlanError(f"'{entry}' is not CELL=PARTS")
        if cell.strip() in found:
            raise PlanError(f"parts of {cell.strip()} are given twice")
        found[cell.strip()] = parse(text)
    return found
