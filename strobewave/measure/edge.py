# ==============================================================================
# edge.py      Clock-to-output delay, transition and crossings
# ==============================================================================

from .. import deck as decks
from ..plan import Stimulus, clock_in, max_step, settle
from . import (MeasureError, alters, check_moves, close, common_fields, ecsm_levels)

TEMPLATE = "edge.sp"


def level_name(index):
    return f"x{index:02d}"


def stimulus(cell, header, arc, edge, slew, load):
    """Side state clocked in, data moved to its captured level, measured clock edge."""
    fast = header.template("delay").indices[0][0]
    before, at = arc[edge]["before"], arc[edge]["at"]
    schedule, fall, ready = clock_in(cell, header, before, load, fast)
    for pin, level in at.items():
        if level != before.get(pin, level):
            schedule.add(pin, fall, "rise" if level else "fall", fast)
    schedule.add(arc["related"], ready, "rise", slew)
    schedule.window = ready
    schedule.stop = ready + decks.duration(header, "rise", slew) + settle(header, load)
    schedule.step = max_step(header, slew)
    return schedule


def point_fields(header, arc, edge, schedule, slew, load, levels):
    unit = header.unit_scale["time_unit"]
    direction = "rise" if edge == "rise" else "fall"
    crossings, prints = [], []
    for index, level in enumerate(levels):
        name = level_name(index)
        crossings.append(f"meas tran {name} when v({arc['pin']})={decks.si(level * header.vdd)} "
                         f"{direction}=LAST from={decks.time_text(schedule.window * unit)}")
        prints.append(f"print {name}")
    return {
        "LOAD": decks.si(load * header.unit_scale["capacitive_load_unit"]),
        "ALTERS": alters(schedule, header),
        "STEP": decks.step_text(schedule.step * unit),
        "STOP": decks.time_text(schedule.stop * unit),
        "WINDOW": decks.time_text(schedule.window * unit),
        "RELATED": arc["related"],
        "INPUT_LEVEL": decks.si(header.fraction("input_threshold_pct_rise") * header.vdd),
        "INPUT_DIR": "rise",
        "CROSSINGS": "\n".join(crossings),
        "PRINTS": "\n".join(prints),
    }


def build_decks(cell, header, arc, netlist, modelcard, includes, slews=None, loads=None):
    """One deck for each output edge and slew, holding every load of the row."""
    template = header.template("delay")
    slews = slews or template.indices[0]
    loads = loads or template.indices[1]
    levels = ecsm_levels(header)
    fields = {**common_fields(cell, header, netlist, modelcard), "OUTPUT": arc["pin"]}
    built = []
    for edge in ("rise", "fall"):
        for row, slew in enumerate(slews):
            points, meta = [], []
            for column, load in enumerate(loads):
                schedule = stimulus(cell, header, arc, edge, slew, load)
                point = point_fields(header, arc, edge, schedule, slew, load, levels)
                point["ID"] = f"{edge}_{row}_{column}"
                point["where"] = (f"{arc['related']} to {arc['pin']} {edge}, slew {slew:g}, "
                                  f"load {load:g}")
                points.append(point)
                meta.append({"edge": edge, "row": row, "column": column, "slew": slew,
                             "load": load, "schedule": schedule})
            deck = decks.fill(TEMPLATE, fields, points, includes)
            deck.meta = {"points": meta}
            built.append(deck)
    return built


def measure_point(header, arc, meta, values, levels):
    unit = header.unit_scale["time_unit"]
    edge, schedule, slew = meta["edge"], meta["schedule"], meta["slew"]
    where = f"{arc['related']} to {arc['pin']} {edge} at slew {slew:g}, load {meta['load']:g}"
    need = ["t_stop", "c_load", "t_in", "q_vdd", "v_end"] + [level_name(i) for i in range(len(levels))]
    missing = [name for name in need if name not in values]
    if missing:
        raise MeasureError(f"{where}: no value for {', '.join(missing)} (the output did not "
                           f"complete its edge, or the run failed)")

    # the run reached its end, with the scheduled load and input edge
    close(values["t_stop"] / unit, schedule.stop, 1e-3, f"{where}: transient end")
    close(values["c_load"], meta["load"] * header.unit_scale["capacitive_load_unit"],
          1e-6 * values["c_load"] + 1e-21, f"{where}: load")
    threshold = header.fraction("input_threshold_pct_rise")
    scheduled = schedule.window + decks.crossing(header, "rise", slew, threshold)
    close(values["t_in"] / unit, scheduled, 1e-2, f"{where}: input threshold time")

    # settled within 10 % of the rail it moved to
    final = values["v_end"] / header.vdd
    if (edge == "rise" and final < 0.9) or (edge == "fall" and final > 0.1):
        raise MeasureError(f"{where}: output settled at {final:.3f} of the supply")

    times = [(values[level_name(i)] - values["t_in"]) / unit for i in range(len(levels))]
    by_level = dict(zip(levels, times))
    direction = "rise" if edge == "rise" else "fall"
    delay = by_level[header.fraction(f"output_threshold_pct_{direction}")]
    lower = by_level[header.fraction(f"slew_lower_threshold_pct_{direction}")]
    upper = by_level[header.fraction(f"slew_upper_threshold_pct_{direction}")]
    transition = abs(upper - lower) / header.slew_derate
    return {"delay": delay, "transition": transition, "crossings": times,
            "charge": values["q_vdd"]}


def collect(header, arc, built, results):
    """Tables of one arc from the results of its decks, keyed by edge."""
    levels = ecsm_levels(header)
    tables = {}
    for deck, result in zip(built, results):
        delays, loads = [], []
        for meta, point in zip(deck.meta["points"], deck.points):
            found = measure_point(header, arc, meta, result[point], levels)
            edge = meta["edge"]
            table = tables.setdefault(edge, {
                "slews": [], "loads": [], "delay": {}, "transition": {}, "crossings": {}, "charge": {}})
            key = (meta["row"], meta["column"])
            for name in ("delay", "transition", "crossings", "charge"):
                table[name][key] = found[name]
            delays.append(found["delay"])
            loads.append(meta["load"])
        check_moves(f"{deck.name} {deck.points[0]}", delays, loads)
    out = {}
    for edge, table in tables.items():
        rows = sorted({row for row, _ in table["delay"]})
        columns = sorted({column for _, column in table["delay"]})
        grid = lambda name: [[table[name][(r, c)] for c in columns] for r in rows]
        out[edge] = {
            "index_1": [deck_meta_slew(built, edge, r) for r in rows],
            "index_2": [deck_meta_load(built, edge, c) for c in columns],
            "delay": grid("delay"),
            "transition": grid("transition"),
            "crossings": grid("crossings"),
            "charge": grid("charge"),
            "levels": levels,
        }
    return out


def deck_meta_slew(built, edge, row):
    for deck in built:
        for meta in deck.meta["points"]:
            if meta["edge"] == edge and meta["row"] == row:
                return meta["slew"]
    raise MeasureError(f"no slew for row {row}")


def deck_meta_load(built, edge, column):
    for deck in built:
        for meta in deck.meta["points"]:
            if meta["edge"] == edge and meta["column"] == column:
                return meta["load"]
    raise MeasureError(f"no load for column {column}")


# ------------------------------------------------------------------------------
# Largest load
# ------------------------------------------------------------------------------

def max_capacitance(header, arcs, pin):
    """Largest load at which every output transition of a pin stays in the slew axis.

    The worst transition over input slews and edges is taken at each load of
    the grid and interpolated linearly between loads. The limit is the last
    input slew of the header's delay template, the largest slew that a reader
    can look up without extrapolating. A pin that stays inside it up to the last
    load gets that load, since nothing past the grid was measured.
    """
    limit = header.template("delay").indices[0][-1]
    worst = None
    for arc in arcs:
        if arc["pin"] != pin:
            continue
        for edge in ("rise", "fall"):
            table = arc["tables"][f"{edge}_transition"]
            loads = table["index_2"]
            columns = [max(row[j] for row in table["values"]) for j in range(len(loads))]
            if worst is not None and worst[0] != loads:
                raise MeasureError(f"{pin}: transition tables differ in their loads")
            worst = (loads, columns if worst is None else [max(a, b) for a, b in
                                                           zip(worst[1], columns)])
    if worst is None:
        raise MeasureError(f"{pin}: no arc drives it, so it has no max_capacitance")
    loads, columns = worst
    if any(b <= a for a, b in zip(columns, columns[1:])):
        raise MeasureError(f"{pin}: worst transition {columns} does not grow with load")
    if columns[0] > limit:
        raise MeasureError(f"{pin}: transition {columns[0]:g} at the lightest load is past "
                           f"the slew axis ({limit:g})")
    for j in range(1, len(loads)):
        if columns[j] > limit:
            share = (limit - columns[j - 1]) / (columns[j] - columns[j - 1])
            return loads[j - 1] + share * (loads[j] - loads[j - 1])
    return loads[-1]


def limiting_transition(header, arcs, pin):
    """The transition that set a pin's max_capacitance below its last load, or None.

    It is the worst output transition at the first load whose transition
    passes the end of the slew axis, with the edge and input slew that gave it.
    """
    limit = header.template("delay").indices[0][-1]
    worst = {}
    for arc in arcs:
        if arc["pin"] != pin:
            continue
        for edge in ("rise", "fall"):
            table = arc["tables"][f"{edge}_transition"]
            for i, row in enumerate(table["values"]):
                for j, value in enumerate(row):
                    load = table["index_2"][j]
                    if load not in worst or value > worst[load]["transition"]:
                        worst[load] = {"edge": edge, "slew": table["index_1"][i], "load": load,
                                       "transition": value}
    for load in sorted(worst):
        if worst[load]["transition"] > limit:
            return {**worst[load], "limit": limit}
    return None
