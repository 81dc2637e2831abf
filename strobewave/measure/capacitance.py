# ==============================================================================
# capacitance.py      Input pin capacitance by charge over swing
# ==============================================================================

import math

from .. import deck as decks
from ..plan import clock_in, max_step, settle
from . import MeasureError, alters, close, common_fields

TEMPLATE = "capacitance.sp"
TOGGLES = ("first", "second")
EDGES = ("rise", "fall")


def slow(header):
    return header.template("delay").indices[0][-1]


def light(header):
    return header.template("delay").indices[1][0]


def stimulus(cell, header, pin, state):
    """The side state set up and held, then two slow rise and fall pairs of the pin.

    Returns the stimulus and the integration window (start, end) of each toggle and edge.
    """
    quick = header.template("delay").indices[0][0]
    clock = cell.clock()
    data = {name: level for name, level in state.items() if name != clock}
    data.update({name: 0 for name in cell.inputs() if name not in data and name != clock})
    data[pin] = 0
    schedule, fall, ready = clock_in(cell, header, data, light(header), quick)
    rest = settle(header, light(header))
    if pin != clock and state.get(clock):
        schedule.add(clock, ready, "rise", quick)
        ready += decks.duration(header, "rise", quick) + rest

    # The first pair is not written. It runs at the measured slew, because the
    # charge that a quicker pair leaves on the floating stack node moves the second rise.
    edge = slow(header)
    windows = {}
    start = ready
    for toggle in TOGGLES:
        for direction in EDGES:
            end = start + decks.duration(header, direction, edge) + rest
            schedule.add(pin, start, direction, edge)
            windows[toggle, direction] = (start, end)
            start = end
    schedule.window = windows["second", "rise"][0]
    schedule.stop = start
    schedule.step = max_step(header, edge)
    return schedule, windows


def threshold(header, direction):
    return header.fraction(f"input_threshold_pct_{direction}")


def crossing_at(header, start, direction):
    """Scheduled time at which an edge of the pin crosses its input threshold."""
    fraction = threshold(header, direction)
    if direction == "fall":
        fraction = 1.0 - fraction
    return start + decks.crossing(header, direction, slow(header), fraction)


def build_decks(cell, header, netlist, modelcard, includes, dut=None):
    fields = common_fields(cell, header, netlist, modelcard)
    output = cell.outputs()[0]
    load = decks.si(light(header) * header.unit_scale["capacitive_load_unit"])
    fields["LOADS"] = f"cload {output} 0 {load}"
    if dut is not None:
        fields["DUT"] = dut
    unit = header.unit_scale["time_unit"]
    built = []
    for entry in cell.capacitance:
        pin = entry["pin"]
        points, meta = [], []
        for number, state in enumerate(entry["states"]):
            schedule, windows = stimulus(cell, header, pin, state)
            point = {
                "ID": f"{pin}_{number}",
                "where": f"capacitance of {pin} in {state}",
                "PIN": pin,
                "ALTERS": alters(schedule, header),
                "STEP": decks.step_text(schedule.step * unit),
                "STOP": decks.time_text(schedule.stop * unit),
                "LEVEL_RISE": decks.si(threshold(header, "rise") * header.vdd),
                "LEVEL_FALL": decks.si(threshold(header, "fall") * header.vdd),
            }
            for (toggle, direction), (start, end) in windows.items():
                key = f"{toggle}_{direction}".upper()
                point[f"{key}_FROM"] = decks.time_text(start * unit)
                point[f"{key}_TO"] = decks.time_text(end * unit)
            points.append(point)
            meta.append({"pin": pin, "state": state, "schedule": schedule, "windows": windows})
        deck = decks.fill(TEMPLATE, {**fields, "PIN": pin}, points, includes)
        deck.meta = {"points": meta}
        built.append(deck)
    return built


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def names():
    found = ["t_stop"]
    for toggle in TOGGLES:
        for direction in EDGES:
            found += [f"t_{direction}_{toggle}", f"q_{direction}_{toggle}"]
    return found


def measured(values, where):
    for name in names():
        if name not in values:
            raise MeasureError(f"{where}: no value for {name}; the run failed")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{where}: {name} is {value!r}, not a finite number")


def collect(header, built, results):
    unit = header.unit_scale["time_unit"]
    farad = header.unit_scale["capacitive_load_unit"]
    pins = {}
    for deck, result in zip(built, results):
        for meta, point in zip(deck.meta["points"], deck.points):
            where = f"capacitance of {meta['pin']} in {meta['state']}"
            if point not in result:
                raise MeasureError(f"{where}: point {point} has no results; the run failed")
            values = result[point]
            measured(values, where)
            close(values["t_stop"] / unit, meta["schedule"].stop, 1e-3, f"{where}: transient end")

            found = {}
            for (toggle, direction), (start, _) in meta["windows"].items():
                name = f"{direction}_{toggle}"
                close(values[f"t_{name}"] / unit, crossing_at(header, start, direction), 1e-2,
                      f"{where}: {toggle} {direction} of the pin")
                # charge leaves the source into the pin on a rise
                charge = values[f"q_{name}"] if direction == "fall" else -values[f"q_{name}"]
                found[toggle, direction] = charge / header.vdd / farad
            wrong = [f"{value:.4g} on the {toggle} {direction}"
                     for (toggle, direction), value in found.items() if value <= 0]
            if wrong:
                raise MeasureError(f"{where}: charge over swing gives {', '.join(wrong)}")
            pins.setdefault(meta["pin"], []).append({
                "state": meta["state"],
                "rise": found["second", "rise"],
                "fall": found["second", "fall"],
                "first_rise": found["first", "rise"],
                "first_fall": found["first", "fall"],
            })

    out = {}
    for pin, states in pins.items():
        rises = [state["rise"] for state in states]
        falls = [state["fall"] for state in states]
        out[pin] = {
            "states": states,
            "rise_capacitance": max(rises),
            "fall_capacitance": max(falls),
            "rise_capacitance_range": [min(rises), max(rises)],
            "fall_capacitance_range": [min(falls), max(falls)],
            "capacitance": max(max(rises), max(falls)),
            "slew": slow(header),
        }
    return out
