# ==============================================================================
# test_qa_energy.py      Energy check: reader's sum, runs and verdict
# ==============================================================================

import copy

import re

import pytest

from strobewave import liberty, plan
from strobewave.measure import power, quiet
from strobewave.qa import energy
from test_parts import sample_folder
from test_power_liberty import FEMTO, add_power, arc_fall, arc_rise, edge_energy

GENERATOR = "strobewave test"
SLEW, LOAD = 20.0, 2.88
PAIR = ["D rise", "CLK rise", "CLK fall", "D fall", "CLK rise", "CLK fall"]


@pytest.fixture(scope="module")
def cell():
    return plan.load_cell("DFFHQNx1")


@pytest.fixture
def timed(header):
    timed = copy.copy(header)
    # windows of a made-up corner, in ps
    timed.windows = plan.Windows(150, 12)
    return timed


def cycle_of(cell, header, edges, data=None, name="pair"):
    cycle = energy.Cycle(name, data or {"D": 0}, energy.parse_edges(edges, cell))
    energy.plan_cycle(cell, cycle)
    energy.stimulus(cell, header, cycle, SLEW, LOAD)
    return cycle


def library_of(model, header, extra=""):
    text = liberty.write([model], header, "strobewave_tt_test", GENERATOR)
    if extra:
        # the given leakage groups stand in place of the written ones
        text = re.sub(r"    cell_leakage_power : [^;]*;\n", "", text)
        text = re.sub(r"    leakage_power \(\) \{\n(      [^\n]*\n)*?    \}\n", "", text)
        text = text.replace("    pin (CLK) {", extra + "    pin (CLK) {", 1)
    return energy.read_library(text, model["cell"])


def quiet_energy(cell, name):
    edges, _ = quiet.edges_of(cell)
    number = next(number for number, edge in enumerate(edges) if edge.name == name)
    return edge_energy(number, SLEW)


# ------------------------------------------------------------------------------
# Reader's sum
# ------------------------------------------------------------------------------

def test_pair_matches_hand_sum(model, header, timed, cell):
    library = library_of(add_power(model, header), header)
    cycle = cycle_of(cell, timed, PAIR)
    total, parts, items = energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD,
                                             ["QN"])

    # by hand: the four quiet edges of the pair, both output edges of the arc
    # and half C V squared for each of them
    pins = sum(quiet_energy(cell, name) for name in (
        "D_rise_CLK0_IQN1_IQNN0", "CLK_fall_D1_IQN0_IQNN1",
        "D_fall_CLK0_IQN0_IQNN1", "CLK_fall_D0_IQN1_IQNN0"))
    share = 0.5 * LOAD * FEMTO * header.vdd ** 2
    arcs = arc_fall(SLEW, LOAD) + arc_rise(SLEW, LOAD) - 2 * share
    assert parts["pins"] == pytest.approx(pins, rel=1e-5, abs=0)
    assert parts["arcs"] == pytest.approx(arcs, rel=1e-5, abs=0)
    assert parts["load"] == pytest.approx(2 * share, rel=1e-9, abs=0)
    # the synthetic model's states leak 140 to 157 pW over the whole cycle
    seconds = (cycle.stop - cycle.start) * energy.units_of(header)["second"]
    assert parts["leakage_written"]
    assert 140e-12 * seconds <= parts["leakage"] <= 157e-12 * seconds
    assert total == pytest.approx(pins + arc_fall(SLEW, LOAD) + arc_rise(SLEW, LOAD)
                                  + parts["leakage"], rel=1e-5, abs=0)
    # the switching clock rises add nothing on the clock pin
    assert [value for what, value in items if "CLK rise" in what] == [0.0, 0.0]
    assert sum(1 for what, _ in items if "QN fall from CLK" in what) == 1
    assert sum(1 for what, _ in items if "QN rise from CLK" in what) == 1


def test_leakage_over_the_cycle(model, header, timed, cell):
    # 2 pW while QN is high, 5 pW while it is low, in the header's unit
    groups = ('    leakage_power () {\n      when : "QN";\n      value : 2;\n    }\n'
              '    leakage_power () {\n      when : "!QN";\n      value : 5;\n    }\n')
    library = library_of(add_power(model, header), header, groups)
    cycle = cycle_of(cell, timed, PAIR)
    _, parts, _ = energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])
    marks = [cycle.start] + cycle.times + [cycle.stop]
    levels = [cycle.steps[0].before["QN"]] + [step.after["QN"] for step in cycle.steps]
    want = sum((2 if level else 5) * 1e-12 * (end - begin) * 1e-12
               for begin, end, level in zip(marks, marks[1:], levels))
    assert parts["leakage_written"]
    assert parts["leakage"] == pytest.approx(want, rel=1e-9, abs=0)


def test_state_without_leakage_fails(model, header, timed, cell):
    groups = '    leakage_power () {\n      when : "QN";\n      value : 2;\n    }\n'
    library = library_of(add_power(model, header), header, groups)
    cycle = cycle_of(cell, timed, PAIR)
    with pytest.raises(energy.SumError, match="no leakage is written"):
        energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])


@pytest.mark.parametrize("when", ["D&!QN", "!CLK&!QN"])
def test_missing_edge_fails(model, header, timed, cell, when):
    model = add_power(model, header)
    pins = model["internal_power"]["pins"]
    model["internal_power"]["pins"] = [group for group in pins if group["when"] != when]
    assert len(model["internal_power"]["pins"]) == len(pins) - 1
    library = library_of(model, header)
    cycle = cycle_of(cell, timed, PAIR)
    with pytest.raises(energy.SumError, match=f"no internal_power groups for .* "
                                              f"when .*"):
        energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])
    cycle.problem = "the Liberty cannot be summed"
    cycle.direct = 1e-15
    assert energy.judge([cycle], 0.05) == ["pair: the Liberty cannot be summed"]


def test_missing_arc_fails(model, header, timed, cell):
    model = add_power(model, header)
    model["internal_power"]["arcs"] = []
    library = library_of(model, header)
    cycle = cycle_of(cell, timed, PAIR)
    with pytest.raises(energy.SumError, match="QN fall from"):
        energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])


def test_when_on_a_state_variable_fails(model, header, timed, cell):
    model = add_power(model, header)
    for group in model["internal_power"]["pins"]:
        group["when"] = group["when"].replace("QN", "IQN")
    library = library_of(model, header)
    cycle = cycle_of(cell, timed, PAIR)
    with pytest.raises(energy.SumError, match="cannot be read on the cell's pins"):
        energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])


def test_unread_tables_named(model, header, timed, cell):
    library = library_of(add_power(model, header), header)
    cycle = cycle_of(cell, timed, PAIR)
    energy.liberty_sum(library, energy.units_of(header), cycle, SLEW, LOAD, ["QN"])
    idle = energy.unused(library)
    # the pair reads four quiet edges of eight groups and both arc tables, and
    # the zero rises of the switching clock are never named
    assert "CLK rise_power when D&!QN" in idle
    assert "D rise_power when CLK&QN" in idle
    assert not any("QN" == name.split()[0] for name in idle)
    assert not any(name.startswith("CLK rise_power when D&QN") for name in idle)
    assert "D rise_power when !CLK&QN" not in idle
    assert energy.judge([], 0.05, idle[:1]) == [f"{idle[0]} is written and no cycle reads it",
                                                "no cycle was run"]


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def judged(error):
    cycle = energy.Cycle("pair", {"D": 0}, [])
    cycle.direct, cycle.total = 1e-15, (1 + error) * 1e-15
    return energy.judge([cycle], 0.05)


@pytest.mark.parametrize("error, fails", [(0.049, False), (0.051, True), (-0.049, False),
                                          (-0.051, True)])
def test_bound(error, fails):
    assert bool(judged(error)) == fails


@pytest.mark.parametrize("errors, forward, backward", [
    ([0.03, -0.04, 0.01], "b", "b"),
    ([0.01, -0.04, 0.03], "b", "b"),
    ([-0.04, 0.03, 0.01], "a", "a"),
    # equal sizes give the first in the order met
    ([0.02, -0.02], "a", "b"),
])
def test_worst_in_either_order(errors, forward, backward):
    cycles = []
    for name, error in zip("abc", errors):
        cycle = energy.Cycle(name, {}, [])
        cycle.direct, cycle.total = 2e-15, (1 + error) * 2e-15
        cycles.append(cycle)
    assert energy.worst(cycles).name == forward
    assert energy.worst(list(reversed(cycles))).name == backward


def test_unrun_cycle_fails():
    cycle = energy.Cycle("pair", {"D": 0}, [])
    assert energy.judge([cycle], 0.05) == ["pair: not run"]


# ------------------------------------------------------------------------------
# Direct runs
# ------------------------------------------------------------------------------

def clean_values(cell, header, cycle, charge=-5e-15):
    values = {"t_stop": cycle.stop * header.unit_scale["time_unit"], "q_vdd": charge}
    for number, step in enumerate(cycle.steps):
        values[f"v_0_{number}"] = step.before["QN"] * header.vdd
    values["v_0_end"] = cycle.steps[-1].after["QN"] * header.vdd
    return values


def test_direct_energy_sign(header, timed, cell):
    cycle = cycle_of(cell, timed, PAIR)
    assert energy.measure_cycle(cell, timed, cycle, clean_values(cell, timed, cycle)) == \
        pytest.approx(5e-15 * header.vdd, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["q_vdd", "t_stop", "v_0_2", "v_0_end"])
def test_missing_run_value(timed, cell, name):
    cycle = cycle_of(cell, timed, PAIR)
    values = clean_values(cell, timed, cycle)
    del values[name]
    with pytest.raises(energy.CheckError, match=f"no value for {name}"):
        energy.measure_cycle(cell, timed, cycle, values)


@pytest.mark.parametrize("value", [float("nan"), float("-inf"), False, "0.3"])
def test_garbled_run_value(timed, cell, value):
    cycle = cycle_of(cell, timed, PAIR)
    values = clean_values(cell, timed, cycle)
    values["q_vdd"] = value
    with pytest.raises(energy.CheckError, match="not a finite number"):
        energy.measure_cycle(cell, timed, cycle, values)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_output_off_plan(timed, cell, share, fails):
    cycle = cycle_of(cell, timed, PAIR)
    values = clean_values(cell, timed, cycle)
    # QN is high before the second edge and sags by the share of the supply
    values["v_0_1"] = (1 - share) * timed.vdd
    if fails:
        with pytest.raises(energy.CheckError, match="before edge 2"):
            energy.measure_cycle(cell, timed, cycle, values)
    else:
        energy.measure_cycle(cell, timed, cycle, values)


def test_short_transient(timed, cell):
    cycle = cycle_of(cell, timed, PAIR)
    values = clean_values(cell, timed, cycle)
    values["t_stop"] -= 0.01 * timed.unit_scale["time_unit"]
    with pytest.raises(energy.CheckError, match="the transient ended"):
        energy.measure_cycle(cell, timed, cycle, values)


# ------------------------------------------------------------------------------
# Planned cycles and configuration
# ------------------------------------------------------------------------------

def test_planned_pair(timed, cell):
    cycle = cycle_of(cell, timed, PAIR)
    assert [step.after["QN"] for step in cycle.steps] == [1, 0, 0, 0, 1, 1]
    assert cycle.times == sorted(cycle.times) and cycle.stop > cycle.times[-1]


@pytest.mark.parametrize("edges, data, says", [
    (["D fall"], {"D": 0}, "leaves D at 0"),
    (["CLK fall"], {"D": 0}, "leaves CLK at 0"),
    (["CLK rise"], {"CLK": 1}, "data names CLK"),
    (["QN rise"], {"D": 0}, "is not an input"),
    (["D up"], {"D": 0}, "is not an input"),
    ([], {"D": 0}, "holds no edge"),
])
def test_planned_cycle_refused(cell, edges, data, says):
    with pytest.raises(energy.CheckError, match=says):
        cycle = energy.Cycle("bad", data, energy.parse_edges(edges, cell))
        energy.plan_cycle(cell, cycle)


def test_configuration(tmp_path, cell):
    config = energy.read_config()
    assert config["bound"] == 0.05
    names = [cycle["name"] for cycle in config["cycle"] if cycle["cell"] == "DFFHQNx1"]
    assert {"0-to-0", "1-to-1", "0-to-1-to-0"} <= set(names)
    path = tmp_path / "energy.toml"
    path.write_text("bound = 0.05\nslew_index = 2\nload_index = 2\n")
    with pytest.raises(energy.CheckError, match="lacks 'cycle'"):
        energy.read_config(path)
    path.write_text("bound = 5\nslew_index = 2\nload_index = 2\ncycle = []\n")
    with pytest.raises(energy.CheckError, match="not a share"):
        energy.read_config(path)
    with pytest.raises(energy.CheckError, match="configuration missing"):
        energy.read_config(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Cycles derived from the description
# ------------------------------------------------------------------------------

# a made-up flop that stores A and B, with a table for each side state of two pins
GATED = """
family  = "GATED"
storage = "ff"

[pins.CLK]
direction = "input"
role      = "clock"

[pins.A]
direction = "input"
role      = "data"

[pins.B]
direction = "input"
role      = "data"

[pins.Q]
direction = "output"
function  = "IQ"

[ff]
state      = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "A * B"

[[internal_power]]
pin    = "CLK"
states = [{ A = 0, B = 0 }, { A = 0, B = 1 }, { A = 1, B = 0 }, { A = 1, B = 1 }]

[[internal_power]]
pin    = "A"
states = [{ CLK = 0, B = 0 }, { CLK = 0, B = 1 }, { CLK = 1, B = 0 }, { CLK = 1, B = 1 }]
"""


def made_up(tmp_path, text=GATED):
    (tmp_path / "GATED.toml").write_text(text)
    return plan.load_cell("GATEDx1", tmp_path)


@pytest.fixture(scope="module")
def scan():
    return plan.load_cell("SDFHx1")


def aimed_edges(cell, cycle):
    """Each aimed edge of a planned cycle as a quiet edge: pin, direction, side, stored."""
    first, second = cell.ff["state"]
    found = []
    for number in cycle.aim:
        step = cycle.steps[number]
        side = tuple((name, step.before[name]) for name in cell.inputs() if name != step.pin)
        # the stored state shown by the outputs just before the edge
        stored = next(state for state in energy.stored_states(cell)
                      if all(cell.output_level(output, state) == step.before[output]
                             for output in cell.outputs()))
        found.append(quiet.QuietEdge(step.pin, step.direction, side,
                                     ((first, stored[first]), (second, stored[second]))))
    return found


@pytest.mark.parametrize("which", ["scan", "made-up"])
def test_derived_cycles_reach_their_when(tmp_path, scan, which):
    cell = scan if which == "scan" else made_up(tmp_path)
    count = 0
    for entry in cell.internal_power:
        for side in entry["states"]:
            for stored in energy.stored_states(cell):
                cycle = energy.cover_cycle(cell, entry["pin"], side, stored)
                count += 1
                when = power.when_of(cell, tuple(side.items()), tuple(stored.items()))
                assert cycle.aim
                for number in cycle.aim:
                    step = cycle.steps[number]
                    assert step.pin == entry["pin"]
                    assert energy.holds(when, step.before), (cycle.name, number)
                directions = sorted(cycle.steps[number].direction for number in cycle.aim)
                storing = cell.captured(side) == stored if entry["pin"] == "CLK" else True
                assert directions == (["fall", "rise"] if storing else ["fall"])
                for step in cycle.steps:
                    assert all(step.after[output] == step.before[output]
                               for output in cell.outputs()), (cycle.name, step)
    assert count == sum(2 * len(entry["states"]) for entry in cell.internal_power)


@pytest.mark.parametrize("which", ["scan", "made-up"])
def test_derived_cycles_cover_every_quiet_edge(tmp_path, scan, which):
    cell = scan if which == "scan" else made_up(tmp_path)
    quiet_edges, moving = quiet.edges_of(cell)
    aimed = [edge for cycle in energy.cover_cycles(cell) for edge in aimed_edges(cell, cycle)]
    assert sorted(aimed, key=str) == sorted(quiet_edges, key=str)
    assert not set(aimed) & set(moving)


def test_derived_clock_fall(tmp_path):
    # a clock rise with A=1 and B=0 would store 0, so 1 is clocked in, the
    # clock rises and B falls while it is high
    cell = made_up(tmp_path)
    cycle = energy.cover_cycle(cell, "CLK", {"A": 1, "B": 0}, {"IQ": 1, "IQN": 0})
    assert cycle.name == "CLK fall, A=1 B=0 Q=1"
    assert cycle.data == {"A": 1, "B": 1}
    assert cycle.edges == [("CLK", "rise"), ("B", "fall"), ("CLK", "fall")]
    assert cycle.aim == [2]


def test_derived_pulse_with_the_clock_high(tmp_path):
    cell = made_up(tmp_path)
    cycle = energy.cover_cycle(cell, "A", {"CLK": 1, "B": 0}, {"IQ": 1, "IQN": 0})
    assert cycle.name == "A pulse, CLK=1 B=0 Q=1"
    assert cycle.edges == [("CLK", "rise"), ("B", "fall"), ("A", "fall"), ("A", "rise"),
                           ("CLK", "fall")]
    assert cycle.aim == [2, 3]


def test_state_that_cannot_be_stored_fails(tmp_path):
    cell = made_up(tmp_path, GATED.replace('next_state = "A * B"', 'next_state = "0"'))
    with pytest.raises(energy.CheckError, match="cycle CLK fall, A=0 B=0 Q=1 cannot be built: "
                                                "no data levels store IQ=1 IQN=0"):
        energy.cover_cycles(cell)


@pytest.mark.parametrize("side, data", [
    # the side state itself stores the level, though levels earlier in counting
    # order store it too
    ({"CLK": 0, "D": 1, "SI": 0, "SE": 0}, {"D": 1, "SI": 0, "SE": 0}),
    ({"CLK": 0, "D": 1, "SI": 1, "SE": 1}, {"D": 1, "SI": 1, "SE": 1}),
    # one move in several ways: the first in counting order, with D free for a
    # side state of D
    ({"CLK": 0, "SI": 0, "SE": 1}, {"D": 0, "SI": 1, "SE": 1}),
    ({"CLK": 0, "D": 1, "SI": 0, "SE": 1}, {"D": 1, "SI": 0, "SE": 0}),
])
def test_storing_levels_nearest_first(scan, side, data):
    assert energy.storing_levels(scan, {"IQN": 0, "IQNN": 1}, side) == data


def test_derived_and_named_cycles_read_every_table(model, header, timed, cell):
    library = library_of(add_power(model, header), header)
    units = energy.units_of(header)
    derived = energy.cover_cycles(cell)
    for cycle in derived:
        energy.stimulus(cell, timed, cycle, SLEW, LOAD)
        energy.liberty_sum(library, units, cycle, SLEW, LOAD, ["QN"])
    # the derived cycles hold the output, so the arc alone is left
    assert sorted(energy.unused(library)) == ["QN fall_power from CLK", "QN rise_power from CLK"]
    energy.liberty_sum(library, units, cycle_of(cell, timed, PAIR), SLEW, LOAD, ["QN"])
    assert energy.unused(library) == []


# ------------------------------------------------------------------------------
# Cycles of a cell and their decks
# ------------------------------------------------------------------------------

def test_cycles_of_each_cell(cell, scan):
    config = energy.read_config()
    found = energy.cycles_of(config, scan)
    assert [cycle.name for cycle in found[:3]] == ["0-to-0", "1-to-1", "0-to-1-to-0"]
    assert len(found) == 3 + 64 and all(cycle.aim for cycle in found[3:])
    assert all(cycle.steps for cycle in found)
    assert len(energy.cycles_of(config, plan.load_cell("DFFHQx4"))) == 8
    assert not any(cycle.aim for cycle in energy.cycles_of(config, cell))


def test_cell_without_cycles_fails(cell):
    config = {"cycle": [], "cover": [{"cell": "SDFHx1"}]}
    with pytest.raises(energy.CheckError, match="no cycle of DFFHQNx1"):
        energy.cycles_of(config, cell)


@pytest.mark.parametrize("entries, says", [
    ('[[cover]]\ncell = "SDFHx1"\n[[cover]]\ncell = "SDFHx1"\n', "SDFHx1 is covered twice"),
    ('[[cover]]\ncell = "SDFHx1"\npins = ["D"]\n', "holds cell alone, not cell, pins"),
    ("[[cover]]\n", "holds cell alone, not nothing"),
])
def test_garbled_cover_fails(tmp_path, entries, says):
    path = tmp_path / "energy.toml"
    path.write_text("bound = 0.05\nslew_index = 2\nload_index = 2\ncycle = []\n" + entries)
    with pytest.raises(energy.CheckError, match=says):
        energy.read_config(path)


@pytest.mark.parametrize("count, sizes", [(1, [1]), (8, [8]), (9, [8, 1]), (67, [8] * 8 + [3])])
def test_batches_in_order(count, sizes):
    found = energy.batches(list(range(count)))
    assert [len(batch) for batch in found] == sizes
    assert [item for batch in found for item in batch] == list(range(count))


class NumberedRunner:
    """Gives each point its number, counted from one, as its charge, deck by deck."""

    def __init__(self):
        self.sizes = []

    def run(self, decks, label=""):
        self.sizes = [len(deck.points) for deck in decks]
        return [{point: {"q_vdd": float(point.split("_")[1]) + 1} for point in deck.points}
                for deck in decks]

    def close(self):
        pass


def test_cycles_over_several_decks(tmp_path, model, header, monkeypatch):
    # a ninth cycle of DFFHQNx1 opens a second deck
    text = energy.CONFIG.read_text() + ('\n[[cycle]]\ncell  = "DFFHQNx1"\nname  = "ninth"\n'
                                        'data  = { D = 1 }\nedges = ["CLK rise", "CLK fall"]\n')
    config = tmp_path / "energy.toml"
    config.write_text(text)
    build, out = sample_folder(tmp_path, add_power(model, header), header)
    monkeypatch.setattr(energy, "measure_cycle", lambda cell, header, cycle, values:
                        values["q_vdd"] * 1e-15)
    runner = NumberedRunner()
    result = energy.check_cell("DFFHQNx1", "tt", build, config_path=config, runner=runner, out=out)
    assert runner.sizes == [8, 1]
    assert [cycle.direct for cycle in result["cycles"]] == [number * 1e-15 for number in range(1, 10)]
    assert result["cycles"][-1].name == "ninth"
    again = energy.check_cell("DFFHQNx1", "tt", build, config_path=config,
                              runner=NumberedRunner(), out=out)
    assert again["check_run"] == result["check_run"]
    assert result["cost"] is None


@pytest.mark.parametrize("cost, text", [
    ({"decks": 1, "points": 8, "seconds": 8.44}, "1 deck in 8.4 ngspice s"),
    ({"decks": 9, "points": 67, "seconds": 63.26, "failed": 1}, "9 decks in 63.3 ngspice s, 1 failed"),
])
def test_cost_text(cost, text):
    assert energy.cost_text(cost) == text
