# ==============================================================================
# test_qa_energy.py      Energy check: reader's sum, runs and verdict
# ==============================================================================

import copy

import re

import pytest

from strobewave import liberty, plan
from strobewave.measure import quiet
from strobewave.qa import energy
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
