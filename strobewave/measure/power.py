# ==============================================================================
# power.py      Internal energy of arc edges and quiet edges
# ==============================================================================

from . import MeasureError, edge as edges
from .quiet import edges_of

# Largest energy after a quiet edge's window, as a share of the largest energy of
# the same pin at the same slew. More means that the window missed part of the edge.
TAIL_SHARE = 0.02


def state_of(cell, inputs, stored):
    """Full state for a leakage lookup: every input and the first ff state variable."""
    first = cell.ff["state"][0]
    state = {name: inputs[name] for name in cell.inputs()}
    state[first] = dict(stored)[first]
    return state


def window_leakage(leakage, before, after, seconds):
    """Leakage energy over a window, from the mean of the states before and after."""
    if leakage is None:
        return 0.0
    return 0.5 * (leakage(before) + leakage(after)) * seconds


def when_of(cell, side, stored):
    """A when condition of the side inputs and the outputs that show the stored state."""
    terms = [name if level else f"!{name}" for name, level in side]
    for output in cell.outputs():
        level = cell.output_level(output, dict(stored))
        terms.append(output if level else f"!{output}")
    return "&".join(terms)


# ------------------------------------------------------------------------------
# Arc edges
# ------------------------------------------------------------------------------

def arc_energy(cell, header, arc, record, leakage):
    """Energy from VDD of each output edge of an arc, less leakage, in joules.

    i(vdd) is the current into the source's positive node, so the charge drawn
    from the supply is the negative of its integral.
    """
    unit = header.unit_scale["time_unit"]
    clock = cell.clock()
    out = {"related": record["related"], "pin": record["pin"], "energy": {}, "window": {}}
    for direction in ("rise", "fall"):
        charge = record["charge"][direction]
        before_data, at_data = arc[direction]["before"], arc[direction]["at"]
        levels = {name: 0 for name in cell.inputs()}
        levels.update(at_data)
        stored_before = cell.captured(before_data)
        stored_after = cell.captured(at_data)
        before = state_of(cell, {**levels, clock: 0}, stored_before.items())
        after = state_of(cell, {**levels, clock: 1}, stored_after.items())
        energies, windows = [], []
        for slew, row in zip(charge["index_1"], charge["values"]):
            energy_row, window_row = [], []
            for load, value in zip(charge["index_2"], row):
                schedule = edges.stimulus(cell, header, arc, direction, slew, load)
                seconds = (schedule.stop - schedule.window) * unit
                drawn = -value * header.vdd
                energy_row.append(drawn - window_leakage(leakage, before, after, seconds))
                window_row.append(seconds)
            energies.append(energy_row)
            windows.append(window_row)
        out["energy"][direction] = energies
        out["window"][direction] = windows
        out["index_1"], out["index_2"] = charge["index_1"], charge["index_2"]
    return out


# ------------------------------------------------------------------------------
# Quiet edges
# ------------------------------------------------------------------------------

def quiet_energy(cell, header, found, leakage):
    """Energy of each quiet edge over the slews, less leakage, in joules, with tail checks."""
    energies, tails = {}, {}
    for edge, record in found.items():
        before = state_of(cell, edge.before(), edge.stored)
        after = state_of(cell, edge.after(), edge.stored)
        energies[edge], tails[edge] = [], []
        for charge, tail_charge, window, tail in zip(record["charge"], record["tail_charge"],
                                                     record["window"], record["tail"]):
            energies[edge].append(-charge * header.vdd
                                  - window_leakage(leakage, before, after, window))
            tails[edge].append(-tail_charge * header.vdd
                               - window_leakage(leakage, after, after, tail))
    return energies, tails


def check_tails(found, energies, tails):
    """Lines naming each quiet edge whose tail holds more than TAIL_SHARE of its pin's energy."""
    largest = {}
    for edge, values in energies.items():
        for row, value in enumerate(values):
            key = (edge.pin, row)
            largest[key] = max(largest.get(key, 0.0), abs(value))
    misses = []
    for edge, values in tails.items():
        for row, value in enumerate(values):
            scale = largest[(edge.pin, row)]
            if abs(value) > TAIL_SHARE * scale:
                misses.append(f"quiet {edge.name} at slew {found[edge]['slews'][row]:g}: "
                              f"{value:.3g} J after the window, over {TAIL_SHARE:.0%} of "
                              f"{scale:.3g} J")
    return misses


def pin_groups(cell, found, energies, tails):
    """One group per pin, side state and stored level, with rise and fall over the slews.

    A clock edge that stores a new level has no pin energy (None): it is the
    energy of the arc's output edge.
    """
    quiet, moving = edges_of(cell)
    missing = [edge.name for edge in quiet if edge not in found]
    if missing:
        raise MeasureError(f"quiet edges without results: {', '.join(missing)}")
    groups = {}
    for edge in quiet + moving:
        key = (edge.pin, edge.side, edge.stored)
        group = groups.setdefault(key, {
            "pin": edge.pin,
            "side": dict(edge.side),
            "stored": dict(edge.stored),
            "when": when_of(cell, edge.side, edge.stored),
            "rise": None, "fall": None, "rise_tail": None, "fall_tail": None,
        })
        if edge in found:
            group["index_1"] = found[edge]["slews"]
            group[edge.direction] = energies[edge]
            group[f"{edge.direction}_tail"] = tails[edge]
            group[f"{edge.direction}_window"] = found[edge]["window"]
    return list(groups.values())


# ------------------------------------------------------------------------------
# Model section
# ------------------------------------------------------------------------------

def internal_power(cell, header, arc_records, found, leakage=None):
    """The internal_power section of a model file, energies in joules.

    leakage is a function from a full state to watts, or None where no leakage
    is known, in which case none is subtracted and the section says so.
    """
    arcs = [arc_energy(cell, header, arc, record, leakage)
            for arc, record in zip(cell.arcs, arc_records)]
    energies, tails = quiet_energy(cell, header, found, leakage)
    misses = check_tails(found, energies, tails)
    if misses:
        raise MeasureError(f"{len(misses)} quiet windows end before their edge settles; "
                           f"first: {misses[0]}")
    return {
        "vdd": header.vdd,
        "leakage_subtracted": leakage is not None,
        "template": header.template("power").name,
        "passive_template": header.template("passive_power").name,
        "arcs": arcs,
        "pins": pin_groups(cell, found, energies, tails),
    }
