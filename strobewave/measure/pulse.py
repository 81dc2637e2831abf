# ==============================================================================
# pulse.py      Minimum clock pulse width, level held after
# ==============================================================================

from dataclasses import dataclass, field

import numpy

from .. import deck as decks
from ..plan import Stimulus, first_edge, max_step, opposite_levels, settle
from . import MeasureError, close, common_fields
from .constraint import fast, load
from .search import LIMIT, RESOLUTION, Search, WIDTH

TEMPLATE = "pulse.sp"
TIMING_TYPE = "min_pulse_width"
RAIL = 0.10             # a settled output lies within this share of a rail
HALF = 0.5              # crossings are counted at half the swing
CHUNK = 2               # probes a deck, so that a round of four tables fills two workers
PATIENCE = 2            # settling windows allowed after the pulse ends

# pulse level and its Liberty group
GROUPS = {"high": "rise_constraint", "low": "fall_constraint"}

# widths scanned at the first slew of a table, in seconds
SCAN = (1e-12, 3e-12, 6e-12, 10e-12, 15e-12, 20e-12, 30e-12, 45e-12, 70e-12, 120e-12, 250e-12)


@dataclass
class Probe:
    level: str              # high or low
    state: dict             # data levels during the pulse
    slew: float             # clock transition
    width: float            # between the clock's threshold crossings
    meta: dict = field(default_factory=dict)


def when(cell, state):
    """Liberty condition of a side state, in the cell's pin order."""
    terms = [name if state[name] else f"!{name}" for name in cell.inputs() if name in state]
    return " & ".join(terms)


def data_levels(cell, state):
    clock = cell.clock()
    return {name: 0 for name in cell.inputs() if name != clock} | dict(state)


# ------------------------------------------------------------------------------
# Clock waveform
# ------------------------------------------------------------------------------

def edge_shape(header, direction, slew, start):
    """Times and levels (share of the supply) of one driver edge."""
    times, fractions = header.waveform(direction).edge(slew)
    levels = fractions if direction == "rise" else 1.0 - fractions
    return start + numpy.asarray(times, dtype=float), numpy.asarray(levels, dtype=float)


def pulse_points(header, level, first_start, second_start, slew):
    """The pulse as the envelope of its two edges.

    A width shorter than one whole edge makes the second edge start before the
    first has ended. The pulse then follows the lower of the two edges (the
    higher for a low pulse) and stops short of the rail, so that a width down
    to nearly zero can be simulated at any slew.
    """
    first, second = ("rise", "fall") if level == "high" else ("fall", "rise")
    times_a, levels_a = edge_shape(header, first, slew, first_start)
    times_b, levels_b = edge_shape(header, second, slew, second_start)
    pick = numpy.minimum if level == "high" else numpy.maximum
    merged = numpy.union1d(times_a, times_b)
    gap = numpy.interp(merged, times_a, levels_a) - numpy.interp(merged, times_b, levels_b)

    # corners where the two edges cross between breakpoints
    corners = []
    for k in range(len(merged) - 1):
        if gap[k] * gap[k + 1] < 0:
            share = gap[k] / (gap[k] - gap[k + 1])
            corners.append(merged[k] + share * (merged[k + 1] - merged[k]))
    times = numpy.union1d(merged, corners)

    # a corner of one edge can fall within the deck grid of one of the other
    # edge, or of a crossing; the later of the two is dropped
    ticks = [decks.ticks(time * header.unit_scale["time_unit"]) for time in times]
    times = numpy.array([time for k, time in enumerate(times)
                         if k == 0 or ticks[k] != ticks[k - 1]])
    levels = pick(numpy.interp(times, times_a, levels_a), numpy.interp(times, times_b, levels_b))
    return list(zip(times.tolist(), levels.tolist()))


def clock_vector(header, edges, initial, pulse):
    """PWL vector of the clock: preconditioning edges, then the pulse."""
    unit = header.unit_scale["time_unit"]
    points = [(0.0, float(initial))]
    for start, direction, slew in sorted(edges):
        times, levels = edge_shape(header, direction, slew, start)
        points += list(zip(times.tolist(), levels.tolist()))
    points += pulse_points(header, *pulse)
    for (before, _), (after, _) in zip(points, points[1:]):
        if after <= before:
            raise MeasureError(f"clock waveform: time {after:g} does not follow {before:g}")
    try:
        return decks.vector([(time, level * header.vdd) for time, level in points], unit)
    except decks.DeckError as error:
        raise MeasureError(f"clock waveform: {error}") from None


# ------------------------------------------------------------------------------
# One probe
# ------------------------------------------------------------------------------

def schedule(cell, header, probe):
    """Stimulus of one probe, and the times and levels that its verdict needs.

    The level opposite to the state's is stored first, by the nearest data
    levels that store it, so that a scan flop moves D alone. For a high pulse the
    clock returns low while the data moves to the state's levels; for a low
    pulse the clock stays high while the data moves, so the old level is still
    stored when the pulse begins.
    """
    if probe.level not in GROUPS:
        raise MeasureError(f"pulse level '{probe.level}' is neither high nor low")
    if not probe.width > 0:
        raise MeasureError(f"pulse width {probe.width:g} is not positive")
    clock = cell.clock()
    quick = fast(header)
    rest = settle(header, load(header))
    new = data_levels(cell, probe.state)
    old = opposite_levels(cell, new)

    # old level clocked in
    stimulus = Stimulus(initial={**old, clock: 0}, edges={}, window=0.0, stop=0.0, step=0.0)
    start = first_edge(header, load(header))
    stimulus.add(clock, start, "rise", quick)
    moved = start + decks.duration(header, "rise", quick) + rest
    for name, value in new.items():
        if value != old[name]:
            stimulus.add(name, moved, "rise" if value else "fall", quick)
    if probe.level == "high":
        stimulus.add(clock, moved, "fall", quick)
    began = moved + max(decks.duration(header, "rise", quick),
                        decks.duration(header, "fall", quick)) + rest

    # the pulse, its width taken between threshold crossings
    first, second = ("rise", "fall") if probe.level == "high" else ("fall", "rise")
    up = header.fraction("input_threshold_pct_rise")
    down = 1 - header.fraction("input_threshold_pct_fall")
    share = {"rise": up, "fall": down}
    first_at = began + decks.crossing(header, first, probe.slew, share[first])
    second_start = first_at + probe.width - decks.crossing(header, second, probe.slew, share[second])
    ended = max(began + decks.duration(header, first, probe.slew),
                second_start + decks.duration(header, second, probe.slew))
    stimulus.window = began
    stimulus.stop = ended + PATIENCE * rest
    stimulus.step = max_step(header, probe.slew)

    output = cell.outputs()[0]
    return stimulus, {
        "pulse": (probe.level, began, second_start, probe.slew),
        "first_at": first_at, "second_at": first_at + probe.width,
        "output": output,
        "old": cell.output_level(output, cell.captured(old)),
        "expected": cell.output_level(output, cell.captured(new)),
    }


def point_fields(cell, header, stimulus, times):
    unit = header.unit_scale["time_unit"]
    clock = cell.clock()
    lines = []
    for pin, level in stimulus.initial.items():
        if pin == clock:
            vector = clock_vector(header, stimulus.edges.get(pin, []), level, times["pulse"])
        else:
            vector = decks.pwl(stimulus.edges.get(pin, []), header.vdd, level, header)
        lines.append(f"alter @v{pin}[pwl] = {vector}")
    return {
        "ALTERS": "\n".join(lines),
        "STEP": decks.step_text(stimulus.step * unit),
        "STOP": decks.time_text(stimulus.stop * unit),
        "WINDOW": decks.time_text(stimulus.window * unit),
        "CLOCK": clock,
        "CLOCK_RISE_LEVEL": decks.si(header.fraction("input_threshold_pct_rise") * header.vdd),
        "CLOCK_FALL_LEVEL": decks.si(header.fraction("input_threshold_pct_fall") * header.vdd),
        "OUTPUT_LEVEL": decks.si(HALF * header.vdd),
    }


def build_decks(cell, header, probes, netlist, modelcard, includes, dut=None, chunk=CHUNK):
    output = cell.outputs()[0]
    fields = {**common_fields(cell, header, netlist, modelcard), "OUTPUT": output,
              "LOAD": decks.si(load(header) * header.unit_scale["capacitive_load_unit"])}
    if dut is not None:
        fields["DUT"] = dut
    built = []
    for first in range(0, len(probes), chunk):
        points, meta = [], []
        for number, probe in enumerate(probes[first:first + chunk]):
            stimulus, times = schedule(cell, header, probe)
            point = point_fields(cell, header, stimulus, times)
            point["ID"] = f"p{number}"
            point["where"] = (f"{probe.level} pulse at slew {probe.slew:g}, width "
                              f"{probe.width:g}, state {when_text(probe.state)}")
            points.append(point)
            meta.append((probe, stimulus, times))
        deck = decks.fill(TEMPLATE, fields, points, includes)
        deck.meta = {"probes": meta}
        built.append(deck)
    return built


def run_probes(cell, header, probes, runner, netlist, modelcard, includes, label):
    """Printed values of each probe, in order, with its stimulus and times."""
    built = build_decks(cell, header, probes, netlist, modelcard, includes)
    results = runner.run(built, label)
    found = []
    for deck, result in zip(built, results):
        for (probe, stimulus, times), point in zip(deck.meta["probes"], deck.points):
            found.append((probe, stimulus, times, result[point]))
    return found


def verdict(header, probe, stimulus, times, values):
    """Whether the level clocked in by the pulse is held after it.

    The output must end within RAIL of the new level's rail and cross half
    swing at most once after the pulse began, so an output that crosses and
    falls back is a miss however it ends.
    """
    unit = header.unit_scale["time_unit"]
    where = f"{probe.level} pulse at slew {probe.slew:g}, width {probe.width:g}, " \
            f"state {when_text(probe.state)}"
    for name in ("t_stop", "t_up", "t_down", "v_start", "n_cross", "v_end"):
        if name not in values:
            raise MeasureError(f"{where}: no value for {name}; the run failed")
    close(values["t_stop"] / unit, stimulus.stop, 1e-3, f"{where}: transient end")
    rising, falling = ("first_at", "second_at") if probe.level == "high" else ("second_at", "first_at")
    close(values["t_up"] / unit, times[rising], 1e-2, f"{where}: clock rise threshold time")
    close(values["t_down"] / unit, times[falling], 1e-2, f"{where}: clock fall threshold time")

    start = values["v_start"] / header.vdd
    if abs(start - times["old"]) > RAIL:
        raise MeasureError(f"{where}: the output was at {start:.3f} of the supply when the pulse "
                           f"began, not at the stored level {times['old']}")
    count = values["n_cross"]
    if not (count >= 0 and abs(count - round(count)) < 1e-6):
        raise MeasureError(f"{where}: crossing count {count!r} is not a whole number")
    final = values["v_end"] / header.vdd
    held = abs(final - times["expected"]) <= RAIL
    return held and round(count) <= 1


def when_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Table:
    pin: str
    level: str
    state: dict
    when: str
    index_1: list           # clock transition
    searches: dict = field(default_factory=dict)

    @property
    def group(self):
        return GROUPS[self.level]

    @property
    def name(self):
        return f"{self.pin} {TIMING_TYPE} when {self.when} {self.group}"


def tables_of(cell, header):
    index = list(header.template("pulse_width").indices[0])
    tables = []
    for entry in cell.pulse_widths:
        for state in entry["states"]:
            for level in entry["levels"]:
                tables.append(Table(entry["pin"], level, dict(state), when(cell, state), index))
    return tables


def warm_start(table, i):
    """Start from the converged point before, extrapolated along the slew axis."""
    done = lambda k: k in table.searches and table.searches[k].status == "converged"
    if i == 0 or not done(i - 1):
        return None
    value = table.searches[i - 1].passing
    if i >= 2 and done(i - 2):
        slope = (value - table.searches[i - 2].passing) / (table.index_1[i - 1] - table.index_1[i - 2])
        step = slope * (table.index_1[i] - table.index_1[i - 1])
        return value + step, max(WIDTH, 0.25 * abs(step))
    return value, WIDTH


def run_tables(cell, header, tables, runner, netlist, modelcard, includes):
    unit = header.unit_scale["time_unit"]
    for table in tables:
        table.searches[0] = Search(scan=[value / unit for value in SCAN])
    rounds = 0
    while True:
        for table in tables:
            for i in range(len(table.index_1)):
                if i not in table.searches:
                    start = warm_start(table, i)
                    if start:
                        table.searches[i] = Search(start=start[0], width=start[1])
        batch = []
        for table in tables:
            for i, search in sorted(table.searches.items()):
                for width in search.wanted():
                    batch.append(Probe(table.level, table.state, table.index_1[i], width,
                                       meta={"table": table, "point": i}))
        if not batch:
            break
        rounds += 1
        for probe, stimulus, times, values in run_probes(cell, header, batch, runner, netlist,
                                                         modelcard, includes,
                                                         f"pulse width round {rounds}"):
            table, i = probe.meta["table"], probe.meta["point"]
            table.searches[i].feed(probe.width, verdict(header, probe, stimulus, times, values))
    return rounds


def table_record(table, template):
    values, records, failed = [], [], []
    for i, slew in enumerate(table.index_1):
        search = table.searches.get(i)
        if search is None:
            reason = "never searched: the point before it did not converge"
            records.append({"status": "failed", "runs": 0, "limit": LIMIT,
                            "resolution": RESOLUTION, "probes": [], "reason": reason})
            values.append(None)
            failed.append(f"{table.name} ({slew:g}): {reason}")
            continue
        records.append(search.record())
        values.append(search.result)
        if search.status != "converged":
            failed.append(f"{table.name} ({slew:g}): {search.reason}")
    return {
        "level": table.level, "template": template, "index_1": table.index_1,
        "values": values, "searches": records, "failed": failed,
        "limit": LIMIT, "resolution": RESOLUTION,
    }


def records(header, tables):
    """Model file entries, one for each side state with its high and low tables."""
    template = header.template("pulse_width").name
    found = {}
    for table in tables:
        record = found.setdefault((table.pin, table.when), {
            "pin": table.pin, "related": table.pin, "timing_type": TIMING_TYPE,
            "when": table.when, "state": table.state, "criterion": "level_held",
            "load": load(header), "tables": {}})
        record["tables"][table.group] = table_record(table, template)
    return list(found.values())
