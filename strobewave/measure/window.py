# ==============================================================================
# window.py      Settling windows of a corner from measured edges
# ==============================================================================

import math

from .. import deck as decks
from ..plan import Windows, seconds
from . import MeasureError, ecsm_levels
from . import edge as edges

# first window tried, in seconds; each further trial doubles it
TRIAL = 500e-12
TRIALS = 6

# windows hold this multiple of the longest tail measured
SAFETY = 1.5


def tail(header, slew, found):
    """Time from the end of the input edge to the output's last ECSM crossing."""
    threshold = header.fraction("input_threshold_pct_rise")
    input_end = decks.duration(header, "rise", slew) - decks.crossing(header, "rise", slew, threshold)
    return max(found["crossings"]) - input_end


def fit(header, tails):
    """Windows through the longest tails at the lightest and heaviest load."""
    loads = sorted({load for (_, _, load) in tails})
    if len(loads) != 2:
        raise MeasureError(f"windows need tails at two loads, have {len(loads)}")
    light, heavy = loads
    longest = {load: max(value for (_, _, at), value in tails.items() if at == load)
               for load in loads}
    if longest[light] <= 0:
        raise MeasureError(f"the output completes {-longest[light]:.3g} before the input edge "
                           "ends at every slew of the lightest load; no window can be scaled")
    per_load = max(0.0, (longest[heavy] - longest[light]) / (heavy - light))
    base = longest[light] - per_load * light
    # rounded up to a whole time unit so that deck texts stay short
    return math.ceil(SAFETY * base), SAFETY * per_load, longest


def calibrate(cell, header, runner, netlist, modelcard, includes):
    """Measure the corner's slowest and fastest edges at both ends of the load axis.

    Each trial runs every point with one long window. A point that has not
    completed its edge is run again at twice the window, up to TRIALS windows,
    and then fails, naming the point.
    """
    template = header.template("delay")
    slews = [template.indices[0][0], template.indices[0][-1]]
    loads = [template.indices[1][0], template.indices[1][-1]]
    arc = cell.arcs[0]
    levels = ecsm_levels(header)
    length = round(seconds(TRIAL, header), 6)
    trials, hashes = [], []
    for number in range(TRIALS):
        header.windows = Windows(length, 0.0, {"trial": length})
        built = edges.build_decks(cell, header, arc, netlist, modelcard, includes, slews, loads)
        results = runner.run(built, f"windows, trial {number + 1}")
        hashes += [deck.hash for deck in built]
        tails, open_points = {}, []
        for deck, result in zip(built, results):
            for meta, point in zip(deck.meta["points"], deck.points):
                key = (meta["edge"], meta["slew"], meta["load"])
                try:
                    found = edges.measure_point(header, arc, meta, result[point], levels)
                except MeasureError as error:
                    open_points.append(str(error))
                    continue
                tails[key] = tail(header, meta["slew"], found)
        trials.append({"window": length, "open": len(open_points)})
        if not open_points:
            break
        length *= 2
    else:
        header.windows = None
        raise MeasureError(f"windows: {len(open_points)} points did not complete within "
                           f"{TRIALS} trials up to {length / 2:g} time units; first: {open_points[0]}")

    base, per_load, longest = fit(header, tails)
    record = {
        "base": base, "per_load": per_load, "safety": SAFETY, "trials": trials,
        "tails": [{"edge": edge, "slew": slew, "load": load, "tail": value}
                  for (edge, slew, load), value in sorted(tails.items())],
        "longest": {f"{load:g}": value for load, value in longest.items()},
        "decks": hashes,
    }
    header.windows = Windows(base, per_load, record)
    return header.windows
