# ==============================================================================
# energy.py      Whole clock cycles against the Liberty sum
# ==============================================================================

import argparse
import bisect
import hashlib
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .. import __version__, deck as decks, header as headers, kit as kits, logic, plan
from ..measure import MeasureError, alters, common_fields
from ..runner import RunError, Runner
from . import kitcell
from .built import add_options, check_options, finish, not_judged, open_built, parts_of
from .interpolate import InterpolateError, bilinear

CONFIG = Path(__file__).with_name("energy.toml")
GENERATOR = f"strobewave {__version__} (python -m strobewave.qa.energy)"
TEMPLATE = "cycle.sp"
DIRECTIONS = ("rise", "fall")

# A cell's cycles run eight to a deck, in their order, so that the workers
# share a long list.
CYCLES_PER_DECK = 8

# an output must sit within this share of the supply of its planned rail
RAIL = 0.1


class CheckError(Exception):
    pass


class SumError(Exception):
    pass


@dataclass
class Step:
    pin: str
    direction: str
    before: dict        # level of every pin, outputs included
    after: dict


@dataclass
class Cycle:
    name: str
    data: dict
    edges: list
    steps: list = field(default_factory=list)
    times: list = field(default_factory=list)   # edge starts, in time_unit
    start: float = 0.0
    stop: float = 0.0
    direct: float | None = None                 # joules from VDD
    parts: dict = field(default_factory=dict)   # joules by kind
    items: list = field(default_factory=list)   # (what, joules)
    total: float | None = None
    problem: str = ""
    aim: list = field(default_factory=list)     # edges a derived cycle was made for

    @property
    def error(self):
        if self.direct is None or self.total is None:
            return None
        return (self.total - self.direct) / self.direct


def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"configuration missing: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path.name}: {error}") from None
    for key in ("bound", "slew_index", "load_index", "cycle"):
        if key not in config:
            raise CheckError(f"{path.name} lacks '{key}'")
    if not 0 < config["bound"] < 1:
        raise CheckError(f"{path.name}: bound {config['bound']} is not a share between 0 and 1")
    for cycle in config["cycle"]:
        for key in ("cell", "name", "data", "edges"):
            if key not in cycle:
                raise CheckError(f"{path.name}: a cycle lacks '{key}'")
    covered = []
    for entry in config.get("cover", []):
        if set(entry) != {"cell"}:
            raise CheckError(f"{path.name}: a cover entry holds cell alone, not "
                             f"{', '.join(sorted(entry)) or 'nothing'}")
        if entry["cell"] in covered:
            raise CheckError(f"{path.name}: {entry['cell']} is covered twice")
        covered.append(entry["cell"])
    return config


def parse_edges(texts, cell):
    edges = []
    for text in texts:
        words = text.split()
        if len(words) != 2 or words[0] not in cell.inputs() or words[1] not in DIRECTIONS:
            raise CheckError(f"edge '{text}' is not an input of {cell.requested} and rise or fall")
        edges.append((words[0], words[1]))
    if not edges:
        raise CheckError("a cycle holds no edge")
    return edges


# ------------------------------------------------------------------------------
# Planned cycle
# ------------------------------------------------------------------------------

def pin_levels(cell, inputs, stored):
    levels = dict(inputs)
    for output in cell.outputs():
        levels[output] = cell.output_level(output, stored)
    return levels


def plan_cycle(cell, cycle):
    """Pin levels before and after each edge, with the ff storing on the rising clock."""
    clock = cell.clock()
    inputs = {name: 0 for name in cell.inputs()}
    unknown = sorted(set(cycle.data) - set(inputs) | ({clock} & set(cycle.data)))
    if unknown:
        raise CheckError(f"cycle {cycle.name}: data names {', '.join(unknown)}")
    inputs.update(cycle.data)
    stored = cell.captured({name: level for name, level in inputs.items() if name != clock})
    steps = []
    for pin, direction in cycle.edges:
        level = 1 if direction == "rise" else 0
        if inputs[pin] == level:
            raise CheckError(f"cycle {cycle.name}: {pin} {direction} leaves {pin} at {level}")
        before = pin_levels(cell, inputs, stored)
        inputs[pin] = level
        if pin == clock and direction == "rise":
            stored = cell.captured({name: value for name, value in inputs.items() if name != clock})
        steps.append(Step(pin, direction, before, pin_levels(cell, inputs, stored)))
    cycle.steps = steps
    return steps


def stimulus(cell, header, cycle, slew, load):
    quick = header.template("delay").indices[0][0]
    capture = {name: level for name, level in cycle.data.items()}
    schedule, _, ready = plan.clock_in(cell, header, capture, load, quick)
    rest = plan.settle(header, load)
    time, times = ready, []
    for step in cycle.steps:
        schedule.add(step.pin, time, step.direction, slew)
        times.append(time)
        time += decks.duration(header, step.direction, slew) + rest
    schedule.window = ready
    schedule.stop = time
    schedule.step = plan.max_step(header, slew)
    cycle.times, cycle.start, cycle.stop = times, ready, time
    return schedule


def build_decks(cell, header, cycles, slew, load, netlist, modelcard, includes):
    unit = header.unit_scale["time_unit"]
    fields = common_fields(cell, header, netlist, modelcard)
    farads = decks.si(load * header.unit_scale["capacitive_load_unit"])
    fields["LOADS"] = "\n".join(f"cload{output} {output} 0 {farads}" for output in cell.outputs())
    points = []
    for number, cycle in enumerate(cycles):
        schedule = stimulus(cell, header, cycle, slew, load)
        levels, prints = [], []
        for index, output in enumerate(cell.outputs()):
            for step_number, time in enumerate(cycle.times):
                name = f"v_{index}_{step_number}"
                levels.append(f"meas tran {name} find v({output}) at={decks.time_text(time * unit)}")
                prints.append(f"print {name}")
            levels.append(f"let v_{index}_end = v({output})[length(time) - 1]")
            prints.append(f"print v_{index}_end")
        points.append({
            "ID": f"cycle_{number}",
            "where": f"cycle {cycle.name}, slew {slew:g}, load {load:g}",
            "ALTERS": alters(schedule, header),
            "STEP": decks.step_text(schedule.step * unit),
            "STOP": decks.time_text(schedule.stop * unit),
            "START": decks.time_text(schedule.window * unit),
            "LEVELS": "\n".join(levels),
            "PRINTS": "\n".join(prints),
        })
    return [decks.fill(TEMPLATE, fields, batch, includes) for batch in batches(points)]


def batches(items, size=CYCLES_PER_DECK):
    """Items in runs of a fixed size, in their order; the last run may be short."""
    return [items[start:start + size] for start in range(0, len(items), size)]


def measure_cycle(cell, header, cycle, values):
    """Joules drawn from VDD over the cycle, after the outputs are checked against the plan."""
    unit = header.unit_scale["time_unit"]
    names = ["t_stop", "q_vdd"] + [f"v_{index}_{step}" for index in range(len(cell.outputs()))
                                   for step in list(range(len(cycle.steps))) + ["end"]]
    for name in names:
        value = values.get(name)
        if value is None:
            raise CheckError(f"cycle {cycle.name}: no value for {name}; the run failed")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"cycle {cycle.name}: {name} is {value!r}, not a finite number")
    if abs(values["t_stop"] / unit - cycle.stop) > 1e-3:
        raise CheckError(f"cycle {cycle.name}: the transient ended at {values['t_stop'] / unit:g}, "
                         f"not {cycle.stop:g}")
    for index, output in enumerate(cell.outputs()):
        planned = [step.before[output] for step in cycle.steps] + [cycle.steps[-1].after[output]]
        found = [values[f"v_{index}_{step}"] for step in range(len(cycle.steps))]
        found.append(values[f"v_{index}_end"])
        for number, (level, volts) in enumerate(zip(planned, found)):
            if abs(volts / header.vdd - level) > RAIL:
                where = f"before edge {number + 1}" if number < len(cycle.steps) else "at the end"
                raise CheckError(f"cycle {cycle.name}: {output} is {volts:.3f} V {where}, "
                                 f"where {level} was planned")
    return -values["q_vdd"] * header.vdd


# ------------------------------------------------------------------------------
# Cycles derived from the description
# ------------------------------------------------------------------------------

def stored_states(cell):
    first, second = cell.ff["state"]
    return [{first: value, second: 1 - value} for value in (0, 1)]


def levels_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def storing_levels(cell, stored, side):
    """Data levels that store a state, nearest to the side state, or None.

    Ties go to the first in counting order, so the choice is fixed.
    """
    names = [name for name in cell.inputs() if name != cell.clock()]
    choices = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        data = dict(zip(names, levels))
        if cell.captured(data) == stored:
            moves = sum(data[name] != side[name] for name in names if name in side)
            choices.append((moves, levels, data))
    if not choices:
        return None
    return min(choices, key=lambda choice: choice[:2])[2]


def cover_cycle(cell, pin, side, stored):
    """A cycle that reaches the quiet edges of a pin in one side state and stored state.

    The stored state is clocked in, the clock rises again where the side state
    holds it high, the other inputs move to the side state and the pin pulses.
    Where a clock rise in the side state would store the other state, the clock
    rises before the data moves and only its fall is aimed at.
    """
    clock = cell.clock()
    held = {output: cell.output_level(output, stored) for output in cell.outputs()}
    kind = "pulse" if pin != clock or cell.captured(side) == stored else "fall"
    title = f"{pin} {kind}, {levels_text(side)} {levels_text(held)}"
    data = storing_levels(cell, stored, side)
    if data is None:
        raise CheckError(f"cycle {title} cannot be built: no data levels store "
                         f"{levels_text(stored)}")
    levels = dict(data, **{clock: 0})
    edges, aim = [], []

    def move(name, level, aimed=False):
        if aimed:
            aim.append(len(edges))
        edges.append((name, "rise" if level else "fall"))
        levels[name] = level

    raised = side.get(clock) == 1 or kind == "fall"
    if raised:
        move(clock, 1)
    for name in cell.inputs():
        if name not in (clock, pin) and levels[name] != side[name]:
            move(name, side[name])
    if pin != clock:
        level = levels[pin]
        move(pin, 1 - level, True)
        move(pin, level, True)
    elif not raised:
        move(clock, 1, True)
        move(clock, 0, True)
    if raised:
        move(clock, 0, pin == clock)

    cycle = Cycle(title, data, edges, aim=aim)
    plan_cycle(cell, cycle)
    return cycle


def cover_cycles(cell):
    """One cycle for each internal_power pin, side state and stored state of the description."""
    return [cover_cycle(cell, entry["pin"], state, stored)
            for entry in cell.internal_power for state in entry["states"]
            for stored in stored_states(cell)]


def cycles_of(config, cell, where=CONFIG):
    """The configured cycles of a cell, then those derived where it is covered, all planned."""
    cycles = [Cycle(entry["name"], dict(entry["data"]), parse_edges(entry["edges"], cell))
              for entry in config["cycle"] if entry["cell"] == cell.requested]
    for cycle in cycles:
        plan_cycle(cell, cycle)
    if any(entry["cell"] == cell.requested for entry in config.get("cover", [])):
        cycles += cover_cycles(cell)
    if not cycles:
        raise CheckError(f"{where}: no cycle of {cell.requested}")
    return cycles


# ------------------------------------------------------------------------------
# Written Liberty, read as an STA reader does
# ------------------------------------------------------------------------------

def _index(group, name):
    return [float(value) for value in str(group[name][0]).strip('"').split(",")]


def _table(group):
    try:
        index_1 = _index(group, "index_1")
        names = [attribute.name for attribute in group.attributes]
        index_2 = _index(group, "index_2") if "index_2" in names else None
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except (TypeError, ValueError, KeyError, IndexError) as error:
        raise CheckError(f"{group.group_name} ({group.args[0]}): unreadable table ({error})") from None
    return index_1, index_2, values


def read_library(text, cell_name):
    """Internal power groups by pin, and leakage, of one cell of a written Liberty."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"the written Liberty does not parse ({error})") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if len(cells) != 1:
        raise CheckError(f"the written Liberty holds {len(cells)} cells named {cell_name}")
    cell = cells[0]
    powers = {}
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0])
        for group in pin.get_groups("internal_power"):
            names = [attribute.name for attribute in group.attributes]
            entry = {
                "related": str(group["related_pin"]).strip('"') if "related_pin" in names else None,
                "when": str(group["when"]).strip('"') if "when" in names else None,
            }
            for direction in DIRECTIONS:
                tables = group.get_groups(f"{direction}_power")
                entry[direction] = _table(tables[0]) if tables else None
            powers.setdefault(name, []).append(entry)
    leakage = []
    for group in cell.get_groups("leakage_power"):
        names = [attribute.name for attribute in group.attributes]
        pg = str(group["related_pg_pin"]).strip('"') if "related_pg_pin" in names else None
        if pg not in (None, "VDD"):
            continue
        leakage.append({"when": str(group["when"]).strip('"') if "when" in names else None,
                        "value": float(group["value"])})
    names = [attribute.name for attribute in cell.attributes]
    total = float(cell["cell_leakage_power"]) if "cell_leakage_power" in names else None
    return {"powers": powers, "leakage": leakage, "cell_leakage_power": total}


def holds(when, state):
    if when is None:
        return True
    try:
        return bool(logic.evaluate(when, state))
    except logic.LogicError as error:
        raise SumError(f"when '{when}' cannot be read on the cell's pins ({error})") from None


def lookup_1(table, slew):
    index, _, values = table
    row = values[0] if len(values) == 1 else [row[0] for row in values]
    if len(row) != len(index):
        raise SumError(f"a table holds {len(row)} values for {len(index)} slews")
    if not index[0] <= slew <= index[-1]:
        raise SumError(f"slew {slew:g} lies outside {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect.bisect_right(index, slew), 1), len(index) - 1)
    share = (slew - index[upper - 1]) / (index[upper] - index[upper - 1])
    return (1 - share) * row[upper - 1] + share * row[upper]


def lookup_2(table, slew, load):
    index_1, index_2, values = table
    if index_2 is None:
        raise SumError("an output arc's table has no load axis")
    try:
        return bilinear(index_1, index_2, values, slew, load)
    except InterpolateError as error:
        raise SumError(str(error)) from None


def only(entries, what):
    if len(entries) != 1:
        count = "no" if not entries else f"{len(entries)}"
        raise SumError(f"{count} internal_power groups for {what}")
    return entries[0]


def state_text(state):
    return ", ".join(f"{pin}={level}" for pin, level in state.items())


def leakage_watts(library, state, unit):
    matching = [entry["value"] for entry in library["leakage"] if holds(entry["when"], state)]
    if matching:
        return sum(matching) * unit
    if library["cell_leakage_power"] is not None:
        return library["cell_leakage_power"] * unit
    return None


def liberty_sum(library, units, cycle, slew, load, outputs):
    """The reader's energy of a cycle in joules: pin entries under their when, output arc
    entries, half C V squared per output transition and the written leakage.

    A when is read in the pin levels just before the edge.
    """
    energy = units["energy"]
    share = 0.5 * load * units["farad"] * units["vdd"] ** 2
    parts = {"pins": 0.0, "arcs": 0.0, "load": 0.0, "leakage": 0.0}
    items = []
    for number, step in enumerate(cycle.steps, 1):
        state = dict(step.before)
        what = f"{step.pin} {step.direction} when {state_text(state)}"
        entries = [entry for entry in library["powers"].get(step.pin, [])
                   if entry["related"] is None and holds(entry["when"], state)]
        entry = only(entries, what)
        if entry[step.direction] is None:
            raise SumError(f"no {step.direction}_power for {what}")
        entry.setdefault("used", set()).add(step.direction)
        value = lookup_1(entry[step.direction], slew) * energy
        parts["pins"] += value
        items.append((f"{number}. {step.pin} {step.direction} ({entry['when'] or 'always'})", value))
        for output in outputs:
            if step.after[output] == step.before[output]:
                continue
            direction = "rise" if step.after[output] else "fall"
            arcs = [entry for entry in library["powers"].get(output, [])
                    if entry["related"] == step.pin and holds(entry["when"], state)]
            arc = only(arcs, f"{output} {direction} from {what}")
            if arc[direction] is None:
                raise SumError(f"no {direction}_power of {output} from {step.pin}")
            arc.setdefault("used", set()).add(direction)
            value = lookup_2(arc[direction], slew, load) * energy
            parts["arcs"] += value
            parts["load"] += share
            items.append((f"{number}. {output} {direction} from {step.pin}", value))
            items.append((f"{number}. {output} {direction}, half C V squared", share))

    # leakage of the levels held between edges, over the whole cycle
    written = bool(library["leakage"]) or library["cell_leakage_power"] is not None
    if written:
        marks = [cycle.start] + cycle.times + [cycle.stop]
        states = [cycle.steps[0].before] + [step.after for step in cycle.steps]
        for begin, end, state in zip(marks, marks[1:], states):
            watts = leakage_watts(library, state, units["leakage"])
            if watts is None:
                raise SumError(f"no leakage is written for {state_text(state)}")
            parts["leakage"] += watts * (end - begin) * units["second"]
        items.append(("leakage over the cycle", parts["leakage"]))
    parts["leakage_written"] = written
    return sum(parts[key] for key in ("pins", "arcs", "load", "leakage")), parts, items


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def worst(cycles):
    """The cycle with the largest error in size, the first of equals."""
    best = None
    for cycle in cycles:
        if cycle.error is None:
            continue
        if best is None or abs(cycle.error) > abs(best.error):
            best = cycle
    return best


def unused(library):
    """Written tables that no cycle read, apart from tables of zeros."""
    found = []
    for pin, entries in library["powers"].items():
        for entry in entries:
            for direction in DIRECTIONS:
                table = entry[direction]
                if table is None or direction in entry.get("used", set()):
                    continue
                if all(value == 0 for row in table[2] for value in row):
                    continue
                name = f"{pin} {direction}_power"
                if entry["related"]:
                    name += f" from {entry['related']}"
                found.append(f"{name} when {entry['when']}" if entry["when"] else name)
    return found


def judge(cycles, bound, idle=()):
    """Lines naming each miss; none where the check passes."""
    misses = [f"{name} is written and no cycle reads it" for name in idle]
    if not cycles:
        misses.append("no cycle was run")
    for cycle in cycles:
        if cycle.problem:
            misses.append(f"{cycle.name}: {cycle.problem}")
        elif cycle.error is None:
            misses.append(f"{cycle.name}: not run")
        elif abs(cycle.error) > bound:
            misses.append(f"{cycle.name}: Liberty sum {cycle.total * 1e15:.4f} fJ against "
                          f"{cycle.direct * 1e15:.4f} fJ direct, {cycle.error:+.2%}, "
                          f"over {bound:.0%}")
    return misses


# ------------------------------------------------------------------------------
# One cell and corner
# ------------------------------------------------------------------------------

def units_of(header):
    return {"energy": header.energy_unit, "farad": header.unit_scale["capacitive_load_unit"],
            "vdd": header.vdd, "leakage": header.unit_scale["leakage_power_unit"],
            "second": header.unit_scale["time_unit"]}


def check_cell(requested, corner, build="build", jobs=None, config_path=CONFIG, runner=None,
               out=None, parts=None):
    config = read_config(config_path)
    built = open_built(requested, corner, build, CheckError, out, parts)
    kit, header, cell, model = built.kit, built.header, built.cell, built.model
    made_by, lib_path = built.made_by, built.lib_path
    netlist, modelcard, includes = built.netlist, built.modelcard, built.includes
    if "internal_power" not in built.parts:
        return {"cell": built.kit_cell, "corner": corner, "model_run": made_by, "check_run": "",
                "cycles": [], "misses": [], "parts": built.parts, "judged": False}
    cycles = cycles_of(config, cell, config_path)
    library = read_library(lib_path.read_text(), built.kit_cell)
    try:
        units = units_of(headers.read_header(lib_path))
    except headers.HeaderError as error:
        raise CheckError(f"{lib_path}: {error}") from None

    grid = header.template("delay").indices
    slew, load = grid[0][config["slew_index"]], grid[1][config["load_index"]]
    built_decks = build_decks(cell, header, cycles, slew, load, netlist, str(modelcard), includes)

    own = runner is None
    runner = runner or Runner(build, kit.osdi, jobs=jobs, progress=True)
    results = {}
    try:
        for found in runner.run(built_decks, "energy cycles"):
            results.update(found)
    except (MeasureError, RunError) as error:
        raise CheckError(str(error)) from None
    finally:
        if own:
            runner.close()
    points = [point for deck in built_decks for point in deck.points]
    for cycle, point in zip(cycles, points):
        if point not in results:
            raise CheckError(f"cycle {cycle.name}: no result for {point}")
        cycle.direct = measure_cycle(cell, header, cycle, results[point])
        try:
            cycle.total, cycle.parts, cycle.items = liberty_sum(library, units, cycle, slew, load,
                                                                  cell.outputs())
        except SumError as error:
            cycle.problem = f"the Liberty cannot be summed: {error}"
    hashes = getattr(runner, "hashes", {deck.hash for deck in built_decks})
    digest = hashlib.sha256("\n".join(sorted(hashes)).encode())
    cost = getattr(runner, "costs", {}).get(TEMPLATE)
    return {"cell": built.kit_cell, "corner": corner, "model_run": made_by,
            "check_run": digest.hexdigest()[:12], "cycles": cycles, "slew": slew, "load": load,
            "bound": config["bound"], "misses": judge(cycles, config["bound"], unused(library)),
            "leakage_subtracted": model.get("internal_power", {}).get("leakage_subtracted"),
            "parts": built.parts, "judged": True, "cost": dict(cost) if cost else None}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(results, command):
    lines = [f"<!-- Generated by {GENERATOR}: {command}; do not edit -->",
             "# Energy check", ""]
    lines.append(
        "Whole clock cycles of each cell are run at transistor level on the kit netlist, and "
        "the energy drawn from VDD over each cycle is compared with the sum that an STA "
        "reader forms from the written Liberty. That sum holds the input pin entry whose when "
        "is true in the pin levels just before each edge, the output arc entry of each output "
        "transition, half C V squared of the load for each output transition, and the written "
        "leakage over the cycle. The inputs are driven by the header's waveform and the "
        "edges follow one another once the previous one has settled. A cell whose pin tables "
        "are covered from its description adds a cycle for each pin, side state and stored "
        "level, named by the pin, its edges read and the levels they meet: the pin pulses "
        "with the output held, or where a clock rise would store the other level, the clock "
        "rises first and only its fall is read.")
    for result in results:
        lines += ["", f"## {result['cell']} at {result['corner']}", ""]
        if not result["judged"]:
            lines.append(not_judged(result, "internal power"))
            continue
        leakage = {True: "energies less leakage", False: "energies with no leakage subtracted, "
                   "because the model holds no leakage yet", None: "no internal power section"}
        verdict = "PASS" if not result["misses"] else "FAIL"
        lines.append(
            f"Liberty and model of characterisation run {result['model_run']} "
            f"({leakage[result['leakage_subtracted']]}). Direct runs of check run "
            f"{result['check_run']} at {result['slew']:g} ps slew and {result['load']:g} fF, "
            f"bound {result['bound']:.0%}. Verdict: {verdict}.")
        lines += ["", "The cycles are listed below with the parts of the Liberty sum in fJ.", "",
                  "| cycle | edges | direct | pins | arcs | load | leakage | sum | error |",
                  "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
        for cycle in result["cycles"]:
            edges = ", ".join(f"{pin} {direction}" for pin, direction in cycle.edges)
            direct = f"{cycle.direct * 1e15:.4f}" if cycle.direct is not None else "not run"
            if cycle.total is None:
                lines.append(f"| {cycle.name} | {edges} | {direct} | | | | | "
                             f"{cycle.problem or 'not summed'} | |")
                continue
            parts = cycle.parts
            leak = f"{parts['leakage'] * 1e15:.5f}" if parts["leakage_written"] else "not written"
            lines.append(
                f"| {cycle.name} | {edges} | {direct} | {parts['pins'] * 1e15:.4f} | "
                f"{parts['arcs'] * 1e15:.4f} | {parts['load'] * 1e15:.4f} | {leak} | "
                f"{cycle.total * 1e15:.4f} | {cycle.error:+.2%} |")
        found = worst(result["cycles"])
        if found is not None:
            lines += ["", f"The worst cycle is {found.name} at {found.error:+.2%}."]
        if result["misses"]:
            lines += ["", "Misses:", ""] + [f"- {miss}" for miss in result["misses"]]
        if result.get("cost"):
            lines += ["", f"The cycles ran as {cost_text(result['cost'])}; a cache hit keeps "
                      "the seconds of the run that filled it."]
    return "\n".join(lines) + "\n"


def cost_text(cost):
    failed = f", {cost['failed']} failed" if cost.get("failed") else ""
    decks_run = "1 deck" if cost["decks"] == 1 else f"{cost['decks']} decks"
    return f"{decks_run} in {cost['seconds']:.1f} ngspice s{failed}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strobewave.qa.energy")
    parser.add_argument("models", nargs="+", help="CELL/CORNER, such as DFFHQNx1/tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--report", default=None, help="Markdown report to write")
    add_options(parser)
    args = parser.parse_args(argv)
    results = []
    try:
        check_options(args, CheckError)
        parts = parts_of(args.parts, args.models)
        for pair in args.models:
            cell, _, corner = pair.partition("/")
            if not corner:
                raise CheckError(f"'{pair}' is not CELL/CORNER")
            results.append(check_cell(cell, corner, args.build, args.jobs, args.config,
                                      out=args.out, parts=parts.get(cell)))
    except (CheckError, kits.KitError, headers.HeaderError, plan.PlanError, decks.DeckError,
            kitcell.KitCellError) as error:
        print(f"energy check: {error}", file=sys.stderr)
        print("energy check: FAIL (could not run)")
        return 2
    misses = 0
    for result in results:
        if not result["judged"]:
            print(f"{result['cell']}/{result['corner']}: internal_power is not among its parts "
                  f"({', '.join(result['parts'])})")
        for cycle in result["cycles"]:
            if cycle.error is not None:
                print(f"{result['cell']}/{result['corner']} {cycle.name}: "
                      f"direct {cycle.direct * 1e15:.4f} fJ, Liberty {cycle.total * 1e15:.4f} fJ, "
                      f"{cycle.error:+.2%}")
        found = worst(result["cycles"])
        if found is not None:
            print(f"{result['cell']}/{result['corner']} worst: {found.name} {found.error:+.2%}")
        if result.get("cost"):
            print(f"{result['cell']}/{result['corner']}: check run {result['check_run']}; "
                  f"{cost_text(result['cost'])}")
        for miss in result["misses"]:
            print(f"miss: {result['cell']}/{result['corner']} {miss}")
        misses += len(result["misses"])
    return finish("energy", args.models, results, misses, args.report, report)


if __name__ == "__main__":
    sys.exit(main())
