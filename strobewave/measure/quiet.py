# ==============================================================================
# quiet.py      Supply charge of input edges that hold the outputs
# ==============================================================================

import itertools
import math
from dataclasses import dataclass

from .. import deck as decks
from ..plan import PlanError, clock_in, max_step, settle
from . import MeasureError, alters, check_moves, close, common_fields

TEMPLATE = "quiet.sp"
DIRECTIONS = ("rise", "fall")

# largest excursion of a held output, as a share of the supply
HELD = 0.1


@dataclass(frozen=True)
class QuietEdge:
    pin: str
    direction: str
    side: tuple         # (pin, level) of every other input
    stored: tuple       # (state variable, level) of the ff

    @property
    def name(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        stored = "".join(f"_{variable}{level}" for variable, level in self.stored)
        return f"{self.pin}_{self.direction}{side}{stored}"

    def before(self):
        """Input levels just before the edge."""
        levels = dict(self.side)
        levels[self.pin] = 0 if self.direction == "rise" else 1
        return levels

    def after(self):
        levels = dict(self.side)
        levels[self.pin] = 1 if self.direction == "rise" else 0
        return levels


def stored_states(cell):
    first, second = cell.ff["state"]
    return [((first, value), (second, 1 - value)) for value in (0, 1)]


def moves_output(cell, pin, direction, side, stored):
    """Whether an edge changes the stored state, so that it is an arc's edge."""
    if cell.ff["clocked_on"] != cell.clock():
        raise PlanError(f"{cell.path.name}: clocked_on '{cell.ff['clocked_on']}' is not built yet")
    if pin != cell.clock() or direction != "rise":
        return False
    return cell.captured(dict(side)) != dict(stored)


def edges_of(cell):
    """Every edge of the description's internal_power entries, quiet or not.

    Returns (quiet, moving): the edges that hold every output, and the
    clock edges that store a new level, whose energy is the arc's.
    """
    quiet, moving = [], []
    for entry in cell.internal_power:
        pin = entry["pin"]
        for state in entry["states"]:
            side = tuple((name, state[name]) for name in cell.inputs() if name != pin)
            for stored in stored_states(cell):
                for direction in DIRECTIONS:
                    edge = QuietEdge(pin, direction, side, stored)
                    if moves_output(cell, pin, direction, side, stored):
                        moving.append(edge)
                    else:
                        quiet.append(edge)
    return quiet, moving


def capture_levels(cell, stored, wanted):
    """Data levels that store the given state, nearest to the wanted levels."""
    names = [name for name in cell.inputs() if name != cell.clock()]
    best = None
    for levels in itertools.product((0, 1), repeat=len(names)):
        data = dict(zip(names, levels))
        if cell.captured(data) != dict(stored):
            continue
        distance = sum(data[name] != wanted[name] for name in names)
        if best is None or distance < best[0]:
            best = (distance, data)
    if best is None:
        raise PlanError(f"{cell.path.name}: no data levels store {dict(stored)}")
    return best[1]


def light(header):
    return header.template("delay").indices[1][0]


def stimulus(cell, header, edge, slew):
    """The stored level clocked in, the side state set, then the measured edge.

    Returns the stimulus and the times (window start, window end, tail end).
    """
    quick = header.template("delay").indices[0][0]
    clock = cell.clock()
    before = edge.before()
    data = {name: level for name, level in before.items() if name != clock}
    capture = capture_levels(cell, edge.stored, data)
    schedule, _, ready = clock_in(cell, header, capture, light(header), quick)
    rest = settle(header, light(header))

    # The clock rises again where the edge needs it high. The data still stores the
    # same level, so this edge is quiet too.
    if before[clock]:
        schedule.add(clock, ready, "rise", quick)
        ready += decks.duration(header, "rise", quick) + rest

    # side levels set while the clock holds
    moved = [(name, level) for name, level in data.items() if level != capture[name]]
    if moved:
        for name, level in moved:
            schedule.add(name, ready, "rise" if level else "fall", quick)
        ready += max(decks.duration(header, "rise" if level else "fall", quick)
                     for _, level in moved) + rest

    schedule.add(edge.pin, ready, edge.direction, slew)
    end = ready + decks.duration(header, edge.direction, slew) + rest
    schedule.window = ready
    schedule.stop = end + rest
    schedule.step = max_step(header, slew)
    return schedule, (ready, end, schedule.stop)


def threshold_level(header, direction):
    return header.fraction(f"input_threshold_pct_{direction}") * header.vdd


def crossing_at(header, start, direction, slew):
    """Scheduled time at which an edge crosses its input threshold."""
    fraction = header.fraction(f"input_threshold_pct_{direction}")
    if direction == "fall":
        fraction = 1.0 - fraction
    return start + decks.crossing(header, direction, slew, fraction)


def output_fields(cell, window, stop):
    holds, prints = [], []
    for number, output in enumerate(cell.outputs()):
        holds.append(f"meas tran v_min_{number} min v({output}) from={window} to={stop}")
        holds.append(f"meas tran v_max_{number} max v({output}) from={window} to={stop}")
        prints += [f"print v_min_{number}", f"print v_max_{number}"]
    return "\n".join(holds), "\n".join(prints)


def build_decks(cell, header, netlist, modelcard, includes, edges=None, slews=None, dut=None):
    """One deck for each quiet edge, holding every slew of the passive power template."""
    fields = common_fields(cell, header, netlist, modelcard)
    load = decks.si(light(header) * header.unit_scale["capacitive_load_unit"])
    fields["LOADS"] = "\n".join(f"cload{output} {output} 0 {load}" for output in cell.outputs())
    if dut is not None:
        fields["DUT"] = dut
    edges = edges if edges is not None else edges_of(cell)[0]
    slews = slews or header.template("passive_power").indices[0]
    unit = header.unit_scale["time_unit"]
    built = []
    for edge in edges:
        points, meta = [], []
        for row, slew in enumerate(slews):
            schedule, (window, end, stop) = stimulus(cell, header, edge, slew)
            holds, prints = output_fields(cell, decks.time_text(window * unit), decks.time_text(stop * unit))
            points.append({
                "ID": f"{edge.name}_{row}",
                "where": f"quiet edge {edge.name}, slew {slew:g}",
                "PIN": edge.pin,
                "DIR": edge.direction,
                "LEVEL": decks.si(threshold_level(header, edge.direction)),
                "ALTERS": alters(schedule, header),
                "STEP": decks.step_text(schedule.step * unit),
                "STOP": decks.time_text(stop * unit),
                "WINDOW": decks.time_text(window * unit),
                "END": decks.time_text(end * unit),
                "HOLDS": holds,
                "PRINTS": prints,
            })
            meta.append({"edge": edge, "row": row, "slew": slew, "window": window, "end": end,
                         "stop": stop})
        deck = decks.fill(TEMPLATE, fields, points, includes)
        deck.meta = {"points": meta}
        built.append(deck)
    return built


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def names(cell):
    found = ["t_stop", "t_in", "q_vdd", "q_tail"]
    for number in range(len(cell.outputs())):
        found += [f"v_min_{number}", f"v_max_{number}"]
    return found


def measure_point(cell, header, meta, values):
    """Supply charge of one edge and its tail, in coulombs, with the output held."""
    unit = header.unit_scale["time_unit"]
    edge = meta["edge"]
    where = f"quiet {edge.name} at slew {meta['slew']:g}"
    for name in names(cell):
        if name not in values:
            raise MeasureError(f"{where}: no value for {name}; the run failed")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{where}: {name} is {value!r}, not a finite number")

    close(values["t_stop"] / unit, meta["stop"], 1e-3, f"{where}: transient end")
    close(values["t_in"] / unit, crossing_at(header, meta["window"], edge.direction, meta["slew"]),
          1e-2, f"{where}: input threshold time")

    # every output holds its stored level within HELD of the supply
    for number, output in enumerate(cell.outputs()):
        level = cell.output_level(output, dict(edge.stored)) * header.vdd
        low, high = values[f"v_min_{number}"], values[f"v_max_{number}"]
        excursion = max(abs(low - level), abs(high - level)) / header.vdd
        if excursion > HELD:
            raise MeasureError(f"{where}: {output} moved {excursion:.3f} of the supply from "
                               f"its held level; the edge is not quiet")

    return {"charge": values["q_vdd"], "tail_charge": values["q_tail"],
            "window": (meta["end"] - meta["window"]) * unit,
            "tail": (meta["stop"] - meta["end"]) * unit}


def collect(cell, header, built, results):
    """Charges of each quiet edge over the slews, keyed by edge."""
    found = {}
    for deck, result in zip(built, results):
        charges, slews = [], []
        for meta, point in zip(deck.meta["points"], deck.points):
            if point not in result:
                raise MeasureError(f"quiet {meta['edge'].name}: point {point} has no results; "
                                   "the run failed")
            values = measure_point(cell, header, meta, result[point])
            record = found.setdefault(meta["edge"], {"slews": [], "charge": [], "tail_charge": [],
                                                     "window": [], "tail": []})
            record["slews"].append(meta["slew"])
            for key in ("charge", "tail_charge", "window", "tail"):
                record[key].append(values[key])
            charges.append(values["charge"])
            slews.append(meta["slew"])
        check_moves(f"{deck.name} {deck.points[0]}", charges, slews)
    return found
