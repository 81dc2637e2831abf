# ==============================================================================
# leakage.py      Static power of every state, solved at rest
# ==============================================================================
#
# Each state is clocked in and held a short while (leakage.sp), and every net
# of the cell is read at the end. The state is then solved at rest with the
# inputs at its levels and a nodeset on every net from that run (rest.sp).
# Its power is what the transistors dissipate, the sum over devices and
# terminals of current times voltage, and not the supply current times the
# supply: ngspice stops Newton when every node moves by less than its voltage
# tolerance, and a net tied to a rail through an on device then carries a
# current residual of tens of pA (SDFHx1 at tt, state !CLK & !D & SI & !SE &
# !QN: the source currents sum to -65.5 pA), which the supply current takes in
# whole while the device currents move by a few parts in a million.

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from .. import deck as decks
from .. import nets as netlists
from ..plan import clock_in, max_step, settle
from ..runner import RunError
from . import MeasureError, alters, close, common_fields

CLOCK_IN_DECK = "leakage.sp"
REST_DECK = "rest.sp"
HELD_DECK = "held.sp"

# The state is held this many settling windows after its inputs are set, and
# every net is read at the end as the nodeset of the solve at rest. The hold
# needs only to bring each net near its level; the solve does the rest.
CLOCK_IN = 50
# largest time step of a hold with its inputs static, in settling windows
HOLD_STEP = 1.0

# Newton tolerances of the solve at rest. abstol is ngspice's default 1 pA
# here, since no transient step is cut by it.
TOLERANCES = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6}
# The solve at rest is direct Newton iteration from the nodesets alone (rest.sp
# says why). A state that it cannot solve is held from the nets at the end of
# its clock-in run instead, HOLD settling windows at first, and its power is
# the dissipated power at the end where the power from the supply currents
# moved by no more than SETTLED or SETTLED_FLOOR between the last two quarters
# of the hold; else it is held again at GROWTH times the hold, up to TRIALS holds, and then
# it has no value. SDFHx1's states with CLK and SE high are of this kind at
# tt: a net there is held only by leakage, and ngspice finds the matrix
# singular at it (xdut.n_13_12 of CLK & D & !SI & SE).
HOLD = 40000
TRIALS = 2
GROWTH = 4
SETTLED = 0.005
SETTLED_FLOOR = 0.5e-12
# each tolerance is tightened this many times, one at a time, for the spread
TIGHTER = 10
# aim of the spread, the largest move of a state's power across the tightened
# solves: 1 % or 1 pW, whichever is larger
SPREAD_PCT = 1.0
SPREAD_W = 1e-12

# A device's four terminal currents must sum to zero within this share of its
# largest one, or within this many amperes, or its currents are not read right.
DEVICE_CLOSURE = 1e-6
DEVICE_FLOOR = 1e-18
# The output and every net that the clock-in run left within this share of the
# supply from a rail must stay on that side of half the supply at rest: a
# solution that flips the stored level fails the point.
RAIL = 0.1
# the terminal currents that BSIM-CMG gives as operating-point values, drain,
# gate, source and bulk, each into the device
TERMINALS = ("ideff", "igtot", "iseff", "isub")
# nets of a state's solution that carry the largest current residuals, kept
RESIDUALS = 3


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


def point_id(state):
    return "s" + "".join(str(state[key]) for key in sorted(state))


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


def stimulus(cell, header, state, hold=CLOCK_IN):
    """The stored level clocked in, then the inputs moved to the state and held.

    Every edge is the delay template's fastest, and the largest step is tied
    to it for the whole run, as in the edge decks. With a step of one settling
    window instead, ngspice crossed the clock-in edges and the latch flips
    that follow them in steps of several ps, and then no shorter step
    converged (DFFHQNx1 at ff, 302 ps, QN falling; SDFHx1 at tt, 1.353 ns, its
    master falling at 33 mV/ps); both ran with a largest step of 10 ps or less.
    """
    clock = cell.clock()
    fast = header.template("delay").indices[0][0]
    first = cell.ff["state"][0]
    data = storing(cell, state[first], state)
    schedule, _, ready = clock_in(cell, header, data, light(header), fast)
    rest = settle(header, light(header))
    at = ready
    if state[clock]:
        # the rising clock captures the same data again
        schedule.add(clock, at, "rise", fast)
        at += decks.duration(header, "rise", fast) + rest
    moved = False
    for pin, level in data.items():
        if state[pin] != level:
            schedule.add(pin, at, "rise" if state[pin] else "fall", fast)
            moved = True
    if moved:
        at += decks.duration(header, "rise", fast) + rest
    schedule.window = at
    schedule.stop = at + hold * rest
    schedule.step = max_step(header, fast)
    return schedule


def sources(cell):
    return [("VDD", "vdd")] + [(pin, f"v{pin}") for pin in cell.inputs()]


# ------------------------------------------------------------------------------
# Nets and devices of the cell
# ------------------------------------------------------------------------------

def flat_cell(cell, includes):
    """Nets and transistors of the cell's instance, read from the netlist the decks include."""
    path = Path(includes[0])
    if not path.is_file():
        raise MeasureError(f"netlist missing: {path}")
    try:
        return netlists.flatten(path.read_text(), cell.kit_cell)
    except netlists.NetError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def solved_nets(cell, flat):
    """Nets whose voltage a solution gives: the inner nets and the output."""
    return list(flat.nets) + [pin.lower() for pin in cell.outputs()]


def net_prints(cell, flat, at=""):
    """Control lines that print every solved net and every device current.

    at is an index such as [last], to read the end of a transient.
    """
    lines = []
    for number, net in enumerate(solved_nets(cell, flat)):
        lines.append(f'let n_{number:04d} = v("{net}"){at}')
        lines.append(f"print n_{number:04d}")
    for number, device in enumerate(flat.devices):
        for terminal, name in zip("dgsb", TERMINALS):
            lines.append(f"let d_{number:04d}_{terminal} = @{device.name}[{name}]")
            lines.append(f"print d_{number:04d}_{terminal}")
    return lines


def _number(values, name, where):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: no finite value for {name} ({value!r}); the run failed")
    return float(value)


def read_solution(cell, header, state, flat, values, where):
    """Voltage of every net and the four terminal currents of every device."""
    volts = {"vdd": header.vdd, "vss": 0.0}
    for pin in cell.inputs():
        volts[pin.lower()] = state[pin] * header.vdd
    for number, net in enumerate(solved_nets(cell, flat)):
        volts[net] = _number(values, f"n_{number:04d}", where)
    currents = []
    for number, device in enumerate(flat.devices):
        found = [_number(values, f"d_{number:04d}_{terminal}", where) for terminal in "dgsb"]
        largest = max(abs(current) for current in found)
        if abs(sum(found)) > DEVICE_CLOSURE * largest + DEVICE_FLOOR:
            raise MeasureError(f"{where}: the terminal currents of {device.name} sum to "
                               f"{sum(found):.3g} A, not to zero; they are not read right")
        currents.append(found)
    for device in flat.devices:
        for net in device.terminals:
            if net not in volts:
                raise MeasureError(f"{where}: net {net} of {device.name} has no voltage")
    return volts, currents


def dissipated(flat, volts, currents):
    """Power that the transistors and resistors of the cell dissipate, in watts."""
    total = 0.0
    for device, found in zip(flat.devices, currents):
        total += sum(current * volts[net] for current, net in zip(found, device.terminals))
    for resistor in flat.resistors:
        if resistor.ohms == 0:
            continue
        first, second = resistor.nets
        total += (volts[first] - volts[second]) ** 2 / resistor.ohms
    return total


def residuals(flat, currents):
    """Current that leaves each group of inner nets through its devices, largest first.

    A group joined by resistors to a port net is left out: its current flows
    on through the port.
    """
    group = netlists.groups(flat)
    left = {}
    for device, found in zip(flat.devices, currents):
        for current, net in zip(found, device.terminals):
            if net in group and group[net] in group:
                left[group[net]] = left.get(group[net], 0.0) + current
    return sorted(left.items(), key=lambda item: (-abs(item[1]), item[0]))


def supply_power(cell, header, state, currents):
    """Power that every source delivers, in watts, from the source currents.

    A source delivers its voltage times the current out of its positive node,
    which ngspice prints with a negative sign.
    """
    total = -header.vdd * currents["VDD"]
    for pin in cell.inputs():
        total -= state[pin] * header.vdd * currents[pin]
    return total


def logic_nets(flat):
    """The inner nets that drive a gate, each group of nets joined by resistors named once."""
    group = netlists.groups(flat)
    return sorted({group[device.terminals[1]] for device in flat.devices
                   if device.terminals[1] in group and group[device.terminals[1]] in group})


def check_levels(cell, header, state, volts, reference, flat, where):
    """The output and every net that drives a gate at a rail, on the side it had in reference.

    A net between two devices of a stack drives no gate and may move from
    where the clock-in run left it, since only leakage sets its level; a net
    that drives a gate holds the stored level, so a solution that moves one
    across half the supply has lost it.
    """
    output = cell.outputs()[0]
    final = volts[output.lower()] / header.vdd
    want = cell.output_level(output, state)
    if (want and final < 1 - RAIL) or (not want and final > RAIL):
        raise MeasureError(f"{where}: {output} is at {final:.3f} of the supply, not at the level "
                           "of the state; the solution lost the stored level")
    for net in logic_nets(flat):
        before, after = reference[net] / header.vdd, volts[net] / header.vdd
        if RAIL < before < 1 - RAIL:
            raise MeasureError(f"{where}: {net}, which drives a gate, was at {before:.3f} of the "
                               "supply at the end of the clock-in run, at no rail")
        if RAIL < after < 1 - RAIL or (before > 0.5) != (after > 0.5):
            raise MeasureError(f"{where}: {net}, which drives a gate, moved from {before:.3f} to "
                               f"{after:.3f} of the supply; the solution lost the stored level")


@dataclass
class Short:
    """The cell with its resistors shorted, as the solve at rest reads it."""
    flat: netlists.Flat
    mapping: dict
    root: dict
    netlist: str
    includes: list
    dut: str

    def narrow(self, volts):
        """Voltages of the full cell's nets given for the groups, each at its first net's."""
        found = {}
        for net, name in self.mapping.items():
            found.setdefault(name, volts[net])
        for net, value in volts.items():
            if net not in self.mapping:
                found[net] = value
        return found

    def widen(self, volts):
        """Voltages of the groups given for every net of the full cell as well."""
        found = dict(volts)
        for net, name in self.mapping.items():
            found[net] = volts[name]
        return found


def shorted_cell(cell, flat, netlist, includes):
    """The shorted cell written next to the netlist that the decks include.

    The file is written only when its text changes, so that a deck's hash
    stays the same between runs.
    """
    text, short, mapping = _shorted(flat, cell)
    source = Path(includes[0])
    path = source.with_name(f"{source.stem}_dc.sp")
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    if not netlist.endswith(".sp"):
        raise MeasureError(f"netlist {netlist} does not end in .sp")
    root = {}
    for net, name in mapping.items():
        root.setdefault(name, net)
    return Short(short, mapping, root, f"{netlist[:-3]}_dc.sp", [path] + list(includes[1:]),
                 f"xdut {' '.join(cell.ports)} {cell.kit_cell}_dc")


def _shorted(flat, cell):
    try:
        return netlists.shorted(flat, cell.kit_cell, cell.ports)
    except netlists.NetError as error:
        raise MeasureError(f"{cell.kit_cell}: {error}") from None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def load_fields(cell, header, netlist, modelcard):
    output = cell.outputs()[0]
    return {**common_fields(cell, header, netlist, modelcard), "OUTPUT": output,
            "LOAD": decks.si(light(header) * header.unit_scale["capacitive_load_unit"])}


def clock_in_decks(cell, header, netlist, modelcard, includes, flat, wanted, hold=CLOCK_IN):
    """One deck a state: clocked in, held, and every net read at the end."""
    unit = header.unit_scale["time_unit"]
    fields = load_fields(cell, header, netlist, modelcard)
    built = []
    for state in wanted:
        schedule = stimulus(cell, header, state, hold)
        point = {
            "ID": point_id(state),
            "where": f"clock-in of {when(cell, state)}",
            "ALTERS": alters(schedule, header),
            "STEP": decks.step_text(schedule.step * unit),
            "STOP": decks.time_text(schedule.stop * unit),
            "PRINTS": "\n".join(net_prints(cell, flat, "[last]")),
        }
        deck = decks.fill(CLOCK_IN_DECK, fields, [point], includes)
        deck.meta = {"state": state, "schedule": schedule, "hold": hold}
        built.append(deck)
    return built


def levels(cell, header, state):
    return "\n".join(f"v{pin} {pin} 0 {decks.si(state[pin] * header.vdd)}"
                     for pin in cell.inputs())


def nodesets(volts, flat, cell):
    return "\n".join(f".nodeset v({net})={decks.si(volts[net])}"
                     for net in solved_nets(cell, flat))


def rest_deck(cell, header, modelcard, short, state, start, tolerances):
    """The state solved at rest on the shorted cell from the nets of start."""
    flat = short.flat
    fields = {**load_fields(cell, header, short.netlist, modelcard), "DUT": short.dut,
              "TOLERANCES": " ".join(f"{key}={decks.si(value)}"
                                     for key, value in tolerances.items()),
              "LEVELS": levels(cell, header, state),
              "NODESETS": nodesets(start, flat, cell)}
    prints = [f"let i_{name.lower()} = i({source})\nprint i_{name.lower()}"
              for name, source in sources(cell)] + ["let i_vss = i(vss)\nprint i_vss"]
    point = {"ID": point_id(state), "where": f"{when(cell, state)} at rest",
             "PRINTS": "\n".join(prints + net_prints(cell, flat))}
    deck = decks.fill(REST_DECK, fields, [point], short.includes)
    deck.meta = {"state": state, "tolerances": dict(tolerances)}
    return deck


def held_deck(cell, header, netlist, modelcard, includes, flat, state, start, hold,
              average=False, share=0.25):
    """The state held for hold settling windows with its inputs static, every net from start.

    With average, the supply currents are averaged over the last two shares
    of the hold, as a long hold judges how far it has settled.
    """
    unit = header.unit_scale["time_unit"]
    rest = settle(header, light(header))
    stop = hold * rest
    window, early = (1 - share) * stop, (1 - 2 * share) * stop
    fields = {**load_fields(cell, header, netlist, modelcard),
              "LEVELS": levels(cell, header, state),
              "INITIAL": "\n".join(f".ic v({net})={decks.si(start[net])}"
                                   for net in solved_nets(cell, flat))}
    measures, prints = [], []
    if average:
        for name, source in sources(cell):
            for label, begin, finish in (("late", window, stop), ("early", early, window)):
                measure = f"i_{name.lower()}_{label}"
                measures.append(f"meas tran {measure} avg i({source}) "
                                f"from={decks.time_text(begin * unit)} "
                                f"to={decks.time_text(finish * unit)}")
                prints.append(f"print {measure}")
    point = {"ID": point_id(state), "where": f"{when(cell, state)} held {hold:g} windows",
             "STEP": decks.step_text(max_step(header, header.template("delay").indices[0][0])
                                     * unit),
             "STOP": decks.time_text(stop * unit),
             "MAX_STEP": decks.step_text(HOLD_STEP * rest * unit),
             "MEASURES": "\n".join(measures),
             "PRINTS": "\n".join(prints + net_prints(cell, flat, "[last]"))}
    deck = decks.fill(HELD_DECK, fields, [point], includes)
    deck.meta = {"state": state, "hold": hold, "stop": stop}
    return deck


def run_each(runner, built, label):
    """Results of each deck, None for a deck whose run failed."""
    try:
        return runner.run(built, label)
    except RunError:
        found = []
        for deck in built:
            cached = runner.cache.get(deck.hash)
            found.append(cached["points"] if cached is not None else None)
        return found


# ------------------------------------------------------------------------------
# The stages
# ------------------------------------------------------------------------------

def clock_in_nets(cell, header, runner, netlist, modelcard, includes, flat, wanted,
                  label="leakage, clock-in"):
    """Every net at the end of each state's clock-in run, with the run's own values.

    A run that fails raises, naming the state.
    """
    built = clock_in_decks(cell, header, netlist, modelcard, includes, flat, wanted)
    results = runner.run(built, label)
    unit = header.unit_scale["time_unit"]
    found = []
    for deck, result in zip(built, results):
        state = deck.meta["state"]
        where = f"leakage of {when(cell, state)}, clock-in"
        values = result.get(point_id(state))
        if values is None:
            raise MeasureError(f"{where}: no result")
        close(_number(values, "t_stop", where) / unit, deck.meta["schedule"].stop, 1e-3,
              f"{where}: transient end")
        volts, currents = read_solution(cell, header, state, flat, values, where)
        found.append({"values": values, "volts": volts, "currents": currents,
                      "schedule": deck.meta["schedule"]})
    return found


def solve(cell, header, short, state, values, reference, where):
    """One solution at rest: its power and the figures that judge the solve.

    reference holds the nets of the full cell; the solution's volts are
    given for them too, each net at its group's voltage.
    """
    flat = short.flat
    volts, currents = read_solution(cell, header, state, flat, values, where)
    check_levels(cell, header, state, volts, short.narrow(reference), flat, where)
    supplied = {name: _number(values, f"i_{name.lower()}", where) for name, _ in sources(cell)}
    closure = sum(supplied.values()) + _number(values, "i_vss", where)
    left = residuals(flat, currents)
    return {"power": dissipated(flat, volts, currents),
            "supply_power": supply_power(cell, header, state, supplied),
            "closure": closure,
            "residuals": [[short.root[net], current] for net, current in left[:RESIDUALS]],
            "solved_by": "newton",
            "volts": short.widen(volts)}


def hold_powers(cell, header, state, values, where):
    """Power from the supply currents over the last quarter of a long hold and the one before."""
    return tuple(supply_power(cell, header, state,
                              {name: _number(values, f"i_{name.lower()}_{share}", where)
                               for name, _ in sources(cell)})
                 for share in ("late", "early"))


def held_run(cell, header, runner, netlist, modelcard, includes, flat, starts, hold, label):
    """Each (state, start) held hold windows with supply averages; (values, volts, currents).

    An entry is None where the run failed; the reason is the runner's.
    """
    built = [held_deck(cell, header, netlist, modelcard, includes, flat, state, start, hold,
                       average=True) for state, start in starts]
    results = run_each(runner, built, label)
    unit = header.unit_scale["time_unit"]
    found = []
    for deck, result in zip(built, results):
        state = deck.meta["state"]
        values = None if result is None else result.get(point_id(state))
        if values is None:
            found.append(None)
            continue
        where = f"leakage of {when(cell, state)}, held {hold:g} windows"
        close(_number(values, "t_stop", where) / unit, deck.meta["stop"], 1e-3,
              f"{where}: transient end")
        volts, currents = read_solution(cell, header, state, flat, values, where)
        found.append((values, volts, currents))
    return found


def held_states(cell, header, runner, netlist, modelcard, includes, flat, unsolved, label):
    """States that the solve at rest left unsolved, each held from its clocked-in nets.

    unsolved holds (number, state, clock-in nets). Returns (number, entry)
    pairs; a state whose hold fails, or that has not settled after TRIALS
    holds, raises.
    """
    found, hold, left = [], HOLD, list(unsolved)
    for trial in range(TRIALS):
        if not left:
            break
        runs = held_run(cell, header, runner, netlist, modelcard, includes, flat,
                        [(state, start) for _, state, start in left], hold,
                        f"{label}, held {hold:g}")
        still = []
        for (number, state, start), run in zip(left, runs):
            where = f"leakage of {when(cell, state)}, held {hold:g} windows"
            if run is None:
                raise MeasureError(f"{where}: the run failed")
            values, volts, currents = run
            late, early = hold_powers(cell, header, state, values, where)
            check_levels(cell, header, state, volts, start, flat, where)
            drift = late - early
            if abs(drift) > SETTLED * abs(late) + SETTLED_FLOOR:
                still.append((number, state, start, drift))
                continue
            found.append((number, {
                "state": dict(state), "when": when(cell, state),
                "power": dissipated(flat, volts, currents),
                "supply_power": late, "closure": None, "residuals": [], "solved_by": "held",
                "hold": hold, "drift": drift, "volts": volts, "start": start}))
        left = [item[:3] for item in still]
        if still and trial == TRIALS - 1:
            _, state, _, drift = still[0]
            raise MeasureError(f"leakage of {when(cell, state)}: the solve at rest failed, and "
                               f"held from its clocked-in nets it has not settled after "
                               f"{TRIALS} holds up to {hold:g} windows (power moved "
                               f"{drift:.3g} W over the last two quarters)")
        hold *= GROWTH
    return found


def spread_of(power, moves):
    """Largest move of the power across the tightened solves that converged and kept the level."""
    found = [abs(entry["power"] - power) for entry in moves.values() if "power" in entry]
    if not found:
        return None
    return max(found)


def spread_met(power, spread):
    return spread is not None and spread <= max(SPREAD_PCT / 100 * abs(power), SPREAD_W)


def rest_states(cell, header, runner, netlist, modelcard, includes, wanted, label="leakage"):
    """Each state solved at rest, with its spread across tightened tolerances.

    Returns the cell's nets and devices and an entry for each state, whose
    volts and start hold every net of the full cell.
    """
    flat = flat_cell(cell, includes)
    short = shorted_cell(cell, flat, netlist, includes)
    started = clock_in_nets(cell, header, runner, netlist, modelcard, includes, flat, wanted,
                            label=f"{label}, clock-in")
    starts = [{net: entry["volts"][net] for net in solved_nets(cell, flat)} for entry in started]
    built = [rest_deck(cell, header, modelcard, short, state, short.narrow(start), TOLERANCES)
             for state, start in zip(wanted, starts)]
    results = run_each(runner, built, f"{label}, at rest")
    entries, unsolved = [], []
    for state, start, result in zip(wanted, starts, results):
        where = f"leakage of {when(cell, state)}, at rest"
        values = None if result is None else result.get(point_id(state))
        if values is None:
            unsolved.append((len(entries), state, start))
            entries.append(None)
            continue
        solution = solve(cell, header, short, state, values, start, where)
        entries.append({"state": dict(state), "when": when(cell, state), **solution,
                        "start": start})
    for number, entry in held_states(cell, header, runner, netlist, modelcard, includes, flat,
                                     unsolved, label):
        entries[number] = entry

    # the spread: each tolerance tightened in turn, started from the solution
    tight, owners = [], []
    for number, entry in enumerate(entries):
        if entry["solved_by"] != "newton":
            entry["spread"] = {}
            continue
        solution = short.narrow(entry["volts"])
        for key in TOLERANCES:
            tolerances = dict(TOLERANCES, **{key: TOLERANCES[key] / TIGHTER})
            tight.append(rest_deck(cell, header, modelcard, short, entry["state"], solution,
                                   tolerances))
            owners.append((number, key))
    results = run_each(runner, tight, f"{label}, spread")
    for (number, key), result in zip(owners, results):
        entry = entries[number]
        moves = entry.setdefault("spread", {})
        where = f"leakage of {entry['when']}, {key} / {TIGHTER}"
        values = None if result is None else result.get(point_id(entry["state"]))
        if values is None:
            moves[key] = {"failed": "did not converge"}
            continue
        try:
            found = solve(cell, header, short, entry["state"], values, entry["start"], where)
        except MeasureError as error:
            moves[key] = {"failed": str(error)}
            continue
        moves[key] = {"power": found["power"], "solved_by": found["solved_by"]}
    for entry in entries:
        entry["spread_w"] = spread_of(entry["power"], entry["spread"])
        entry["spread_met"] = spread_met(entry["power"], entry["spread_w"])
    return flat, entries


def run(cell, header, runner, netlist, modelcard, includes):
    """Every state that the function allows, solved at rest."""
    wanted = states(cell)
    _, entries = rest_states(cell, header, runner, netlist, modelcard, includes, wanted)
    for entry in entries:
        del entry["volts"], entry["start"]
    return {"method": "rest", "clock_in": CLOCK_IN, "tolerances": TOLERANCES,
            "hold": HOLD, "tighter": TIGHTER,
            "spread_aim": {"pct": SPREAD_PCT, "w": SPREAD_W},
            "states": entries,
            "cell_leakage_power": sum(entry["power"] for entry in entries) / len(entries)}


def state_power(leakage, state):
    """Leakage power of a state, in watts, matched on the entry's inputs and stored level."""
    for entry in leakage["states"]:
        if all(state.get(key) == value for key, value in entry["state"].items()):
            return entry["power"]
    raise MeasureError(f"leakage holds no state matching {state}")
