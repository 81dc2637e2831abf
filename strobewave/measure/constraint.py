# ==============================================================================
# constraint.py      Setup and hold by pushout, with references
# ==============================================================================

import math
from dataclasses import dataclass, field

from .. import deck as decks
from ..plan import clock_in, max_step, settle
from . import MeasureError, alters, close, common_fields
from .search import LIMIT, RESOLUTION, WIDTH, Search

TEMPLATE = "constraint.sp"
PUSHOUT = 0.10          # clock-to-output may exceed its reference by this share
RAIL = 0.10             # a settled output lies within this share of a rail
CHUNK = 4               # probes a deck
CLOSE = 0.1             # half-width of a bracket opened at one close prediction
COARSER = 2             # a constraint run's largest step, over an edge run's

# separations scanned at the corner points of a table, in seconds
SCAN = (-250e-12, -100e-12, -40e-12, -15e-12, -5e-12, 0.0, 5e-12, 15e-12, 40e-12, 100e-12, 250e-12)


@dataclass
class Probe:
    kind: str               # setup or hold, or reference
    pin: str
    related: str
    edge: str               # edge of the constrained pin
    slew: float             # constrained pin transition
    related_slew: float
    separation: float = 0.0
    reference: float = 0.0  # clock-to-output with unlimited separation
    capture: int = 0        # data level that the clock edge must capture
    levels: dict = field(default_factory=dict)  # other inputs: side state and complement
    meta: dict = field(default_factory=dict)


def load(header):
    return header.template("delay").indices[1][0]


def fast(header):
    return header.template("delay").indices[0][0]


def data_levels(cell, pin, level, levels=None):
    # data pins that neither the side state nor the complement names stay low
    others = {name: 0 for name in cell.inputs() if name not in (pin, cell.clock())}
    return others | dict(levels or {}) | {pin: level}


def label(levels):
    """Name of a complement, such as D=0,SI=1."""
    return ",".join(f"{name}={value}" for name, value in sorted(levels.items())) or "-"


def schedule(cell, header, probe):
    """Stimulus of one probe, and the times and levels that its verdict needs."""
    related, pin = probe.related, probe.pin
    quick = fast(header)
    if probe.kind == "reference":
        # the data moves to the captured level in the preconditioning
        probe = Probe(**{**probe.__dict__, "edge": "rise" if probe.capture else "fall",
                         "slew": quick})
    new = 1 if probe.edge == "rise" else 0
    old = 1 - new
    rest = settle(header, load(header))
    up = header.fraction("input_threshold_pct_rise")
    down = 1 - header.fraction("input_threshold_pct_fall")
    pin_cross = decks.crossing(header, probe.edge, probe.slew, up if new else down)
    related_cross = decks.crossing(header, "rise", probe.related_slew, up)

    if probe.kind == "setup":
        stimulus, fall, ready = clock_in(cell, header, data_levels(cell, pin, old, probe.levels),
                                         load(header), quick)
        related_at = ready + max(related_cross, probe.separation + pin_cross)
        pin_start = related_at - probe.separation - pin_cross
        capture = new
    elif probe.kind == "hold":
        stimulus, fall, ready = clock_in(cell, header, data_levels(cell, pin, new, probe.levels),
                                         load(header), quick)
        stimulus.add(pin, fall, "fall" if new else "rise", quick)
        related_at = ready + max(related_cross, pin_cross - probe.separation)
        pin_start = related_at + probe.separation - pin_cross
        capture = old
    elif probe.kind == "reference":
        stimulus, fall, ready = clock_in(cell, header, data_levels(cell, pin, old, probe.levels),
                                         load(header), quick)
        pin_start = fall
        related_at = ready + related_cross
        capture = new
    else:
        raise MeasureError(f"unknown probe kind '{probe.kind}'")

    stimulus.add(pin, pin_start, probe.edge, probe.slew)
    stimulus.add(related, related_at - related_cross, "rise", probe.related_slew)
    pin_end = pin_start + decks.duration(header, probe.edge, probe.slew)
    related_end = related_at - related_cross + decks.duration(header, "rise", probe.related_slew)
    patience = rest + (1 + PUSHOUT) * probe.reference if probe.kind != "reference" else 4 * rest
    stimulus.window = ready
    stimulus.stop = max(related_end + rest, pin_end + rest, related_at + patience)
    stimulus.step = COARSER * max_step(header, min(probe.slew, probe.related_slew))

    state = cell.captured(data_levels(cell, pin, capture, probe.levels))
    output = cell.outputs()[0]
    expected = cell.output_level(output, state)
    return stimulus, {
        "related_at": related_at, "pin_at": pin_start + pin_cross, "expected": expected,
        "output": output, "pin_edge": probe.edge}


def point_fields(cell, header, probe, stimulus, times):
    unit = header.unit_scale["time_unit"]
    direction = "rise" if times["expected"] else "fall"
    pin_rise = times["pin_edge"] == "rise"
    return {
        "ALTERS": alters(stimulus, header),
        "STEP": decks.step_text(stimulus.step * unit),
        "STOP": decks.time_text(stimulus.stop * unit),
        "WINDOW": decks.time_text(stimulus.window * unit),
        "RELATED": probe.related,
        "RELATED_LEVEL": decks.si(header.fraction("input_threshold_pct_rise") * header.vdd),
        "RELATED_DIR": "rise",
        "CONSTRAINED": probe.pin,
        "CONSTRAINED_LEVEL": decks.si(header.fraction(
            "input_threshold_pct_rise" if pin_rise else "input_threshold_pct_fall") * header.vdd),
        "CONSTRAINED_DIR": "rise" if pin_rise else "fall",
        "OUTPUT_LEVEL": decks.si(header.fraction(f"output_threshold_pct_{direction}") * header.vdd),
    }


def build_decks(cell, header, probes, netlist, modelcard, includes):
    output = cell.outputs()[0]
    fields = {**common_fields(cell, header, netlist, modelcard), "OUTPUT": output,
              "LOAD": decks.si(load(header) * header.unit_scale["capacitive_load_unit"])}
    built = []
    for first in range(0, len(probes), CHUNK):
        chunk = probes[first:first + CHUNK]
        points, meta = [], []
        for number, probe in enumerate(chunk):
            stimulus, times = schedule(cell, header, probe)
            point = point_fields(cell, header, probe, stimulus, times)
            point["ID"] = f"p{number}"
            point["where"] = probe_text(probe)
            points.append(point)
            meta.append((probe, stimulus, times))
        deck = decks.fill(TEMPLATE, fields, points, includes)
        deck.meta = {"probes": meta}
        built.append(deck)
    return built


def probe_text(probe):
    """What a probe runs: its constraint, slews and separation."""
    return (f"{probe.kind} {probe.pin} {probe.edge} at {probe.slew:g}/{probe.related_slew:g}, "
            f"separation {probe.separation:g}")


def verdict(header, probe, stimulus, times, values):
    """Whether a probe meets the flip-flop criterion, and its metric.

    The metric is the clock-to-output delay over its reference, less one and
    the allowed pushout: at most zero where the criterion is met, undefined
    where the level was lost or the output glitched.
    """
    unit = header.unit_scale["time_unit"]
    where = probe_text(probe)
    for name in ("t_stop", "t_related", "t_constrained", "v_min", "v_max", "v_end"):
        if name not in values:
            raise MeasureError(f"{where}: no value for {name}; the run failed")
    close(values["t_stop"] / unit, stimulus.stop, 1e-3, f"{where}: transient end")
    close(values["t_related"] / unit, times["related_at"], 1e-2, f"{where}: related pin threshold time")
    close(values["t_constrained"] / unit, times["pin_at"], 1e-2,
          f"{where}: constrained pin threshold time")

    final = values["v_end"] / header.vdd
    expected = times["expected"]
    settled = final >= 1 - RAIL if expected else final <= RAIL
    if not settled:
        return False, None, None
    if "t_first" not in values or "t_last" not in values:
        return False, None, None
    if abs(values["t_first"] - values["t_last"]) > 1e-16:
        return False, None, None
    delay = (values["t_last"] / unit) - times["related_at"]
    if probe.kind == "reference":
        return True, None, delay
    metric = delay / probe.reference - (1 + PUSHOUT)
    return metric <= 0, metric, delay


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

KINDS = {"setup_rising": "setup", "hold_rising": "hold"}


@dataclass
class Table:
    timing_type: str
    kind: str
    pin: str
    related: str
    edge: str
    index_1: list           # constrained pin transition
    index_2: list           # related pin transition
    levels: dict = field(default_factory=dict)      # side state and complement
    complement: int = 0     # place among the complements of its constraint
    complements: int = 1    # how many the constraint has
    searches: dict = field(default_factory=dict)
    references: dict = field(default_factory=dict)
    first: "Table" = None   # the first complement's table, which warm-starts this one

    @property
    def name(self):
        name = f"{self.pin} {self.timing_type} {self.edge}_constraint"
        return f"{name} ({label(self.levels)})" if self.complements > 1 else name

    @property
    def group(self):
        """The written table that this one's complements share."""
        return (self.pin, self.timing_type, self.edge)

    def corners(self):
        last_1, last_2 = len(self.index_1) - 1, len(self.index_2) - 1
        return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2)]

    def neighbours(self, i, j):
        for di, dj in ((-1, 0), (0, -1), (1, 0), (0, 1)):
            a, b = i + di, j + dj
            if 0 <= a < len(self.index_1) and 0 <= b < len(self.index_2):
                yield a, b, di, dj


def tables_of(cell, header):
    """One table for each constraint, kind, edge and complement of the description."""
    template = header.template("constraint")
    tables = []
    for constraint in cell.constraints:
        side = constraint.get("side", {})
        complements = constraint.get("complements", [{}])
        for timing_type in constraint["kinds"]:
            if timing_type not in KINDS:
                raise MeasureError(f"timing_type {timing_type} is not built yet")
            for edge in ("rise", "fall"):
                first = None
                for number, complement in enumerate(complements):
                    table = Table(timing_type, KINDS[timing_type], constraint["pin"],
                                  constraint["related"], edge,
                                  list(template.indices[0]), list(template.indices[1]),
                                  levels=side | complement, complement=number,
                                  complements=len(complements), first=first)
                    first = first or table
                    tables.append(table)
    return tables


def converged(table, i, j):
    return (i, j) in table.searches and table.searches[(i, j)].status == "converged"


def line_predictions(table, i, j):
    """Values at (i, j) from the nearest converged points along each axis.

    Each axis is taken in the square root of its transition, in which the
    tables of the kit's cells are closest to straight. A line through the two
    nearest points and a parabola through the three nearest are both given
    where the points exist, so their spread measures the curvature.
    """
    found = []
    for along, place, index in ((0, i, table.index_1), (1, j, table.index_2)):
        others = []
        for other in range(len(index)):
            point = (other, j) if along == 0 else (i, other)
            if other != place and converged(table, *point):
                others.append((abs(other - place), other, table.searches[point].passing))
        others.sort()
        for count in (2, 3):
            if len(others) < count:
                continue
            xs = [math.sqrt(index[other]) for _, other, _ in others[:count]]
            ys = [value for _, _, value in others[:count]]
            found.append(lagrange(xs, ys, math.sqrt(index[place])))
    return found


def lagrange(xs, ys, x):
    total = 0.0
    for k, (x_k, y_k) in enumerate(zip(xs, ys)):
        weight = 1.0
        for m, x_m in enumerate(xs):
            if m != k:
                weight *= (x - x_m) / (x_k - x_m)
        total += weight * y_k
    return total


def plane(table, i, j, di, dj):
    """Value at (i, j) from the converged square on its (di, dj) side, or None."""
    points = [(i + di, j), (i, j + dj), (i + di, j + dj)]
    if not all(converged(table, *point) for point in points):
        return None
    row, column, corner = (table.searches[point].passing for point in points)
    return row + column - corner


def plane_predictions(table, i, j):
    """Values at (i, j) from each converged square of three neighbours.

    Where the same plane has already been tried at the two neighbours that
    span it, their mean miss is added, since the table's curvature changes
    slowly and the miss carries over.
    """
    found = []
    for di in (-1, 1):
        for dj in (-1, 1):
            value = plane(table, i, j, di, dj)
            if value is None:
                continue
            misses = []
            for a, b in ((i + di, j), (i, j + dj)):
                if 0 <= a < len(table.index_1) and 0 <= b < len(table.index_2):
                    tried = plane(table, a, b, di, dj)
                    if tried is not None:
                        misses.append(table.searches[(a, b)].passing - tried)
            found.append(value + sum(misses) / len(misses) if misses else value)
    return found


def complement_predictions(table, i, j):
    """The first complement's value at (i, j), moved by the offset between the complements.

    The offset is taken at each converged neighbour, and also carried on in a
    line where the next point beyond that neighbour has converged too.
    """
    first = table.first
    if first is None or not converged(first, i, j):
        return []

    def offset(a, b):
        if not (0 <= a < len(table.index_1) and 0 <= b < len(table.index_2)):
            return None
        if not (converged(table, a, b) and converged(first, a, b)):
            return None
        return table.searches[(a, b)].passing - first.searches[(a, b)].passing

    found = []
    for a, b, di, dj in table.neighbours(i, j):
        near = offset(a, b)
        if near is None:
            continue
        found.append(first.searches[(i, j)].passing + near)
        far = offset(a + di, b + dj)
        if far is not None:
            found.append(first.searches[(i, j)].passing + 2 * near - far)
    return found


def predict(table, i, j, stage=0):
    """Start value and first bracket half-width of a point, or None to wait.

    Planes through a converged square are close predictions. Lines along an
    axis and the other complement's value moved by its offset are rough, and
    a point waits for them (stage 1) or for a lone converged neighbour
    (stage 2) only while no point of its table could start otherwise. The
    start is the median of the predictions of the best kind present, and the
    bracket their spread, never narrower than the resolution; a lone close
    prediction opens at CLOSE, a lone rough one at WIDTH. A later complement
    with no converged point of its own is seeded at its first point from the
    first complement's value, or at any point where that one converged if the
    first complement failed at its first point, so that the table is not
    left unsearched.
    """
    if table.first is not None:
        state = table.first.searches.get((i, j))
        if state is None or state.status == "open":
            return None
        if state.status != "converged":
            return "failed"
    close = plane_predictions(table, i, j)
    if close:
        return spread(close, CLOSE)
    if stage < 1:
        return None
    rough = complement_predictions(table, i, j) + line_predictions(table, i, j)
    if rough and any(converged(table, a, b) for a, b, _, _ in table.neighbours(i, j)):
        return spread(rough, WIDTH)
    if stage < 2:
        return None
    for a, b, _, _ in table.neighbours(i, j):
        if converged(table, a, b):
            return table.searches[(a, b)].passing, WIDTH
    if table.first is not None and not any(search.status == "converged"
                                           for search in table.searches.values()):
        origin = table.first.searches.get((0, 0))
        if (i, j) == (0, 0) or (origin is not None and origin.status == "failed"):
            return table.first.searches[(i, j)].passing, WIDTH
    return None


def spread(predictions, lone):
    predictions = sorted(predictions)
    middle = len(predictions) // 2
    centre = (predictions[middle] if len(predictions) % 2
              else 0.5 * (predictions[middle - 1] + predictions[middle]))
    if len(predictions) == 1:
        return centre, lone
    return centre, max(0.5 * (predictions[-1] - predictions[0]), 0.5 * RESOLUTION)


def start_points(table):
    """Open a search at each point that has a close prediction.

    When no point of the table is searching and none has a close prediction,
    one point starts from a rough one: the point with most converged
    neighbours, so that the close predictions of the next points follow.
    """
    waiting = [(i, j) for i in range(len(table.index_1)) for j in range(len(table.index_2))
               if (i, j) not in table.searches]
    started = False
    for i, j in waiting:
        start = predict(table, i, j)
        if start == "failed":
            table.searches[(i, j)] = Search.not_searched(
                "the first complement's search at this point failed")
        elif start:
            table.searches[(i, j)] = Search(start=start[0], width=start[1])
            started = True
    if started or any(search.status == "open" for search in table.searches.values()):
        return
    for stage in (1, 2):
        found = []
        for i, j in waiting:
            if (i, j) in table.searches:
                continue
            start = predict(table, i, j, stage)
            if start:
                done = sum(converged(table, a, b) for a, b, _, _ in table.neighbours(i, j))
                found.append((-done, i + j, i, j, start))
        if found:
            _, _, i, j, start = min(found)
            table.searches[(i, j)] = Search(start=start[0], width=start[1])
            return


def reference_key(table, related_slew, capture):
    return (table.pin, label(table.levels), related_slew, capture)


def run_references(cell, header, tables, runner, netlist, modelcard, includes):
    """Clock-to-output with unlimited separation for each table's pin and levels."""
    wanted = {}
    for table in tables:
        for related_slew in table.index_2:
            for capture in (0, 1):
                key = reference_key(table, related_slew, capture)
                wanted.setdefault(key, Probe("reference", table.pin, table.related, "rise",
                                             fast(header), related_slew, capture=capture,
                                             levels=dict(table.levels)))
    probes = [wanted[key] for key in sorted(wanted, key=lambda key: (key[0], key[1], key[2], key[3]))]
    built = build_decks(cell, header, probes, netlist, modelcard, includes)
    results = runner.run(built, "constraint references")
    found = {}
    for deck, result in zip(built, results):
        for (probe, stimulus, times), point in zip(deck.meta["probes"], deck.points):
            ok, _, delay = verdict(header, probe, stimulus, times, result[point])
            if not ok:
                raise MeasureError(f"reference run of {probe.pin} ({label(probe.levels)}) at "
                                   f"related slew {probe.related_slew:g} did not capture "
                                   f"{probe.capture}")
            found[(probe.pin, label(probe.levels), probe.related_slew, probe.capture)] = delay
    for table in tables:
        table.references = {(slew, capture): found[reference_key(table, slew, capture)]
                            for slew in table.index_2 for capture in (0, 1)}


def run_tables(cell, header, tables, runner, netlist, modelcard, includes):
    unit = header.unit_scale["time_unit"]
    run_references(cell, header, tables, runner, netlist, modelcard, includes)
    rounds = [0]

    def simulate(probes):
        rounds[0] += 1
        batch = []
        for table, (i, j), separation in probes:
            new = 1 if table.edge == "rise" else 0
            capture = new if table.kind == "setup" else 1 - new
            reference = table.references[(table.index_2[j], capture)]
            batch.append(Probe(table.kind, table.pin, table.related, table.edge,
                               table.index_1[i], table.index_2[j], separation, reference,
                               levels=dict(table.levels)))
        built = build_decks(cell, header, batch, netlist, modelcard, includes)
        results = runner.run(built, f"constraint round {rounds[0]}")
        verdicts = []
        for deck, result in zip(built, results):
            for (probe, stimulus, times), point in zip(deck.meta["probes"], deck.points):
                passed, metric, _ = verdict(header, probe, stimulus, times, result[point])
                verdicts.append((passed, metric))
        return verdicts

    search_tables(tables, [value / unit for value in SCAN], simulate)
    return rounds[0]


def search_tables(tables, scan, simulate):
    """Every point of every table searched in rounds until each search has ended.

    `simulate` takes a list of (table, point, separation) and returns the
    verdict and metric of each. A first complement's corners scan; its other
    points and every later complement's points are warm-started.
    """
    for table in tables:
        if table.first is None:
            for corner in table.corners():
                table.searches[corner] = Search(scan=scan)

    while True:
        for table in tables:
            start_points(table)
        probes = []
        for table in tables:
            for (i, j), search in sorted(table.searches.items()):
                for separation in search.wanted():
                    probes.append((table, (i, j), separation))
        if not probes:
            break
        verdicts = simulate(probes)
        if len(verdicts) != len(probes):
            raise MeasureError(f"{len(probes)} probes ran, {len(verdicts)} verdicts came back")
        for (table, point, separation), (passed, metric) in zip(probes, verdicts):
            table.searches[point].feed(separation, passed, metric)

    for table in tables:
        missing = [(i, j) for i in range(len(table.index_1)) for j in range(len(table.index_2))
                   if (i, j) not in table.searches]
        if missing:
            raise MeasureError(f"{table.name}: points {missing} were never searched")


def table_record(table):
    values, records, failed = [], [], []
    for i in range(len(table.index_1)):
        row_values, row_records = [], []
        for j in range(len(table.index_2)):
            search = table.searches[(i, j)]
            record = search.record()
            row_records.append(record)
            if search.status == "converged":
                row_values.append(search.result)
            else:
                row_values.append(None)
                failed.append(f"({table.index_1[i]:g}, {table.index_2[j]:g}): {search.reason}")
        values.append(row_values)
        records.append(row_records)
    return {
        "timing_type": table.timing_type, "pin": table.pin, "related": table.related,
        "edge": table.edge, "criterion": "flip_flop", "pushout": PUSHOUT,
        "index_1": table.index_1, "index_2": table.index_2,
        "values": values, "searches": records, "failed": failed,
        "limit": LIMIT, "resolution": RESOLUTION,
    }


def governed_record(tables):
    """The written table of a constraint searched in several complements.

    Each point takes the largest requirement of its complements, and names the
    complement that set it (the governing one); a tie goes to the complement
    listed first in the description. A point where any complement failed has
    failed. The governing complement's search records stand as the table's own,
    and every complement's table is kept whole beside them.
    """
    tables = sorted(tables, key=lambda table: table.complement)
    records = [table_record(table) for table in tables]
    if len(records) == 1:
        return records[0]
    first = records[0]
    merged = {key: first[key] for key in ("timing_type", "pin", "related", "edge", "criterion",
                                          "pushout", "index_1", "index_2", "limit", "resolution")}
    values, searches, governing, failed = [], [], [], []
    for i, slew in enumerate(first["index_1"]):
        row_values, row_searches, row_governing = [], [], []
        for j, related_slew in enumerate(first["index_2"]):
            found = [(record["values"][i][j], number) for number, record in enumerate(records)]
            missing = [label(tables[number].levels) for value, number in found if value is None]
            if missing:
                row_values.append(None)
                row_searches.append(records[0]["searches"][i][j])
                row_governing.append(None)
                failed.append(f"({slew:g}, {related_slew:g}): the search of complement "
                              f"{', '.join(missing)} failed")
                continue
            best = max(value for value, _ in found)
            number = next(number for value, number in found if value == best)
            row_values.append(best)
            row_searches.append(records[number]["searches"][i][j])
            row_governing.append(label(tables[number].levels))
        values.append(row_values)
        searches.append(row_searches)
        governing.append(row_governing)
    merged.update({
        "values": values, "searches": searches, "failed": failed, "governing": governing,
        "complements": [{"levels": dict(table.levels), "label": label(table.levels),
                         "values": record["values"], "searches": record["searches"],
                         "failed": record["failed"]}
                        for table, record in zip(tables, records)],
    })
    return merged
