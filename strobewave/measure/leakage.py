# ==============================================================================
# leakage.py      Static supply power of every state
# ==============================================================================

import itertools
import math

from .. import deck as decks
from ..plan import clock_in, max_step, settle
from ..runner import RunError
from . import MeasureError, alters, close, common_fields

TEMPLATE = "leakage.sp"

# The held state lasts HOLD settling windows at first, and its power is the
# mean over the last share of the hold. Stack nodes between two off devices
# charge through leakage alone, so some states need microseconds to settle,
# and not always monotonically (CLK & D & !QN of DFFHQNx1 at tt reads 135.7 pW
# after 0.9 us and 145.8 pW after 3.5 us). A state whose power still moves
# between the last two shares is run again at four times the hold, up to
# TRIALS holds, and then fails.
HOLD = 40000
TRIALS = 2
GROWTH = 4
AVERAGE = 0.25
# largest time step over the hold, in settling windows
HOLD_STEP = 1.0
# integration of a state run again after ngspice stopped it: first order
# (backward Euler), which is enough for a state held still
AGAIN = " maxord=1"
# settled: the power of the last share and of the share before it agree
SETTLED = 0.005
SETTLED_FLOOR = 0.5e-12


def states(cell):
    """Every state that the function allows: each input level with each stored level."""
    inputs = cell.inputs()
    first = cell.ff["state"][0]
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        for stored in (0, 1):
            found.append({**dict(zip(inputs, levels)), first: stored})
    return found


def when(cell, state):
    """Liberty when condition of a state, in the cell's pins only."""
    terms = []
    for pin in cell.inputs():
        terms.append(pin if state[pin] else f"!{pin}")
    for pin in cell.outputs():
        terms.append(pin if cell.output_level(pin, state) else f"!{pin}")
    return " & ".join(terms)


def storing(cell, stored, prefer):
    """Data levels that a clock edge captures as the stored level, nearest the wanted ones."""
    clock = cell.clock()
    data = [pin for pin in cell.inputs() if pin != clock]
    first = cell.ff["state"][0]
    choices = []
    for levels in itertools.product((0, 1), repeat=len(data)):
        candidate = dict(zip(data, levels))
        if cell.captured(candidate)[first] == stored:
            moves = sum(1 for pin in data if candidate[pin] != prefer[pin])
            choices.append((moves, levels, candidate))
    if not choices:
        raise MeasureError(f"no data levels store {first} = {stored}")
    return min(choices, key=lambda choice: choice[:2])[2]


def light(header):
    return header.template("delay").indices[1][0]


def stimulus(cell, header, state, hold=HOLD, step=HOLD_STEP):
    """The stored level clocked in, then the inputs moved to the state and held."""
    clock = cell.clock()
    # slow edges let the hold take long steps without losing the solver
    quick = header.template("delay").indices[0][-1]
    first = cell.ff["state"][0]
    data = storing(cell, state[first], state)
    schedule, _, ready = clock_in(cell, header, data, light(header), quick)
    rest = settle(header, light(header))
    at = ready
    if state[clock]:
        # the rising clock captures the same data again
        schedule.add(clock, at, "rise", quick)
        at += decks.duration(header, "rise", quick) + rest
    moved = False
    for pin, level in data.items():
        if state[pin] != level:
            schedule.add(pin, at, "rise" if state[pin] else "fall", quick)
            moved = True
    if moved:
        at += decks.duration(header, "rise", quick) + rest
    length = hold * rest
    schedule.early = at + (1 - 2 * AVERAGE) * length
    schedule.window = at + (1 - AVERAGE) * length
    schedule.stop = at + length
    schedule.step = step * rest
    return schedule


def sources(cell):
    return [("VDD", "vdd")] + [(pin, f"v{pin}") for pin in cell.inputs()]


def build_decks(cell, header, netlist, modelcard, includes, wanted=None, hold=HOLD, dut=None,
                again=False):
    """One deck a state, so that the long holds run side by side."""
    unit = header.unit_scale["time_unit"]
    output = cell.outputs()[0]
    fields = {**common_fields(cell, header, netlist, modelcard), "OUTPUT": output,
              "LOAD": decks.si(light(header) * header.unit_scale["capacitive_load_unit"])}
    if dut is not None:
        fields["DUT"] = dut
    built = []
    for state in wanted or states(cell):
        schedule = stimulus(cell, header, state, hold)
        measures, prints = [], []
        for name, source in sources(cell):
            for share, begin, finish in (("late", schedule.window, schedule.stop),
                                         ("early", schedule.early, schedule.window)):
                label = f"i_{name.lower()}_{share}"
                measures.append(f"meas tran {label} avg i({source}) from={decks.si(begin * unit)} "
                                f"to={decks.si(finish * unit)}")
                prints.append(f"print {label}")
        fields["OPTIONS"] = AGAIN if again else ""
        point = {
            "ID": "s" + "".join(str(state[key]) for key in sorted(state)),
            "ALTERS": alters(schedule, header),
            "STEP": decks.si(max_step(header, header.template("delay").indices[0][0]) * unit),
            "MAX_STEP": decks.si(schedule.step * unit),
            "STOP": decks.si(schedule.stop * unit),
            "MEASURES": "\n".join(measures),
            "PRINTS": "\n".join(prints),
        }
        deck = decks.fill(TEMPLATE, fields, [point], includes)
        deck.meta = {"points": [{"state": state, "schedule": schedule, "hold": hold}]}
        built.append(deck)
    return built


def _number(values, name, where):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: no finite value for {name} ({value!r}); the run failed")
    return float(value)


def power(cell, header, state, currents):
    """Power that every source delivers, in watts.

    A source delivers its voltage times the current out of its positive node,
    which ngspice prints with a negative sign. A current that flows into a
    source keeps its sign, so a state can show negative power.
    """
    total = -header.vdd * currents["VDD"]
    for pin in cell.inputs():
        total -= state[pin] * header.vdd * currents[pin]
    return total


def measure_state(cell, header, state, schedule, values):
    """Power of one held state, or None where it has not settled yet."""
    unit = header.unit_scale["time_unit"]
    where = f"leakage of {when(cell, state)}"
    close(_number(values, "t_stop", where) / unit, schedule.stop, 1e-3, f"{where}: transient end")
    output = cell.outputs()[0]
    final = _number(values, "v_end", where) / header.vdd
    want = cell.output_level(output, state)
    if (want and final < 0.9) or (not want and final > 0.1):
        raise MeasureError(f"{where}: {output} settled at {final:.3f} of the supply, not at "
                           f"the level of the state")
    late = {name: _number(values, f"i_{name.lower()}_late", where) for name, _ in sources(cell)}
    early = {name: _number(values, f"i_{name.lower()}_early", where) for name, _ in sources(cell)}
    found, before = power(cell, header, state, late), power(cell, header, state, early)
    entry = {"state": dict(state), "when": when(cell, state), "power": found, "currents": late,
             "drift": found - before}
    entry["settled"] = abs(found - before) <= SETTLED * abs(found) + SETTLED_FLOOR
    return entry


def run_states(cell, header, runner, netlist, modelcard, includes, wanted, hold, label):
    """Held states, each deck that ngspice stops run once more at first order.

    ngspice can stop a long hold of this kit with "timestep too small" at an
    edge of the preconditioning (DFFHQNx1 at ff and ss, at node n_m0_g, at any
    largest step tried), so a failed deck is run again with first-order
    integration, and a second failure stands.
    Returns the entries and the when conditions that were run again.
    """
    built = build_decks(cell, header, netlist, modelcard, includes, wanted, hold)
    try:
        results = runner.run(built, label)
    except RunError:
        good = [deck for deck in built if runner.cache.get(deck.hash) is not None]
        again = [deck.meta["points"][0]["state"] for deck in built if deck not in good]
        if not again:
            raise
        retried = build_decks(cell, header, netlist, modelcard, includes, again, hold,
                              again=True)
        results = (runner.run(good, label) if good else []) + runner.run(retried, f"{label}, again")
        built = good + retried
        return collect(cell, header, built, results), [when(cell, state) for state in again]
    return collect(cell, header, built, results), []


def run(cell, header, runner, netlist, modelcard, includes, hold=HOLD, trials=TRIALS):
    """Every state, each held until its power settles."""
    wanted, found, history = states(cell), {}, []
    for trial in range(trials):
        entries, again = run_states(cell, header, runner, netlist, modelcard, includes, wanted,
                                    hold, f"leakage, hold {hold:g}")
        history.append({"hold": hold, "states": len(wanted), "run_again": again,
                        "open": [entry["when"] for entry in entries if not entry["settled"]]})
        for entry in entries:
            entry["hold"] = hold
            if entry["settled"]:
                found[entry["when"]] = entry
        wanted = [entry["state"] for entry in entries if not entry["settled"]]
        if not wanted:
            break
        hold *= GROWTH
    if wanted:
        last = [entry for entry in entries if not entry["settled"]][0]
        raise MeasureError(f"leakage of {last['when']}: not settled after {trials} holds up to "
                           f"{hold / GROWTH:g} windows (power moved {last['drift']:.3g} W over "
                           "the last two shares)")
    ordered = [found[when(cell, state)] for state in states(cell)]
    return {"states": ordered,
            "cell_leakage_power": sum(entry["power"] for entry in ordered) / len(ordered),
            "trials": history, "average": AVERAGE}


def collect(cell, header, built, results):
    found = []
    for deck, result in zip(built, results):
        for meta, point in zip(deck.meta["points"], deck.points):
            if point not in result:
                raise MeasureError(f"leakage of {when(cell, meta['state'])}: no result")
            found.append(measure_state(cell, header, meta["state"], meta["schedule"],
                                       result[point]))
    return found


def state_power(leakage, state):
    """Leakage power of a state, in watts, matched on the entry's inputs and stored level."""
    for entry in leakage["states"]:
        if all(state.get(key) == value for key, value in entry["state"].items()):
            return entry["power"]
    raise MeasureError(f"leakage holds no state matching {state}")
