# ==============================================================================
# test_quiet.py      Quiet edges, their energies and the ideal switch
# ==============================================================================

import copy

import pytest

from strobewave import build, plan
from strobewave.measure import MeasureError, power, quiet
from strobewave.runner import Runner

# A switch from VDD charges a known capacitor when D rises. A second switch
# holds the capacitor at ground while D is low, because roff alone would
# charge it to VDD in the operating point. The two are never on together. The
# output is held high through a resistor, so that no node floats.
KNOWN = 10e-15
SWITCH = ("scharge VDD nknown D 0 upper\nsclear nknown 0 0 D lower\ncknown nknown 0 10f\n"
          "rq QN VDD 1k\n"
          ".model upper sw vt=0.45 vh=0 ron=100 roff=1e14\n"
          ".model lower sw vt=-0.25 vh=0 ron=100 roff=1e14")


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    kit, header, cell, netlist = build.prepare("DFFHQNx1", "tt", tmp_path_factory.mktemp("quiet"))
    header = copy.copy(header)
    # windows of a made-up corner, in ps
    header.windows = plan.Windows(150, 12)
    return kit, header, cell, netlist


def edge_named(cell, name):
    quiet_edges, moving = quiet.edges_of(cell)
    return next(edge for edge in quiet_edges + moving if edge.name == name)


def clean_values(cell, header, meta, charge=-1e-16, tail=-1e-19):
    unit = header.unit_scale["time_unit"]
    level = cell.output_level("QN", dict(meta["edge"].stored)) * header.vdd
    return {"t_stop": meta["stop"] * unit,
            "t_in": quiet.crossing_at(header, meta["window"], meta["edge"].direction,
                                      meta["slew"]) * unit,
            "q_vdd": charge, "q_tail": tail, "v_min_0": level, "v_max_0": level}


# ------------------------------------------------------------------------------
# Edges of the description
# ------------------------------------------------------------------------------

def test_edges_of_the_flop(prepared):
    _, _, cell, _ = prepared
    quiet_edges, moving = quiet.edges_of(cell)
    assert len(quiet_edges) == 14
    # the clock rise moves the output exactly where D differs from the stored level
    assert sorted(edge.name for edge in moving) == ["CLK_rise_D0_IQN0_IQNN1",
                                                    "CLK_rise_D1_IQN1_IQNN0"]
    assert all(edge.pin == "CLK" and edge.direction == "rise" for edge in moving)
    assert sum(edge.pin == "D" for edge in quiet_edges) == 8


def test_when_of_stored_level(prepared):
    _, _, cell, _ = prepared
    assert power.when_of(cell, (("D", 1),), (("IQN", 0), ("IQNN", 1))) == "D&!QN"
    assert power.when_of(cell, (("CLK", 0),), (("IQN", 1), ("IQNN", 0))) == "!CLK&QN"


@pytest.mark.parametrize("name, moves", [
    ("CLK_fall_D0_IQN0_IQNN1", {"CLK": ["rise", "fall", "rise", "fall"], "D": ["fall"]}),
    ("D_rise_CLK1_IQN1_IQNN0", {"CLK": ["rise", "fall", "rise"], "D": ["rise"]}),
    ("D_fall_CLK0_IQN1_IQNN0", {"CLK": ["rise", "fall"], "D": ["rise", "fall"]}),
    ("CLK_rise_D1_IQN0_IQNN1", {"CLK": ["rise", "fall", "rise"]}),
])
def test_stimulus_sets_side_state(prepared, name, moves):
    _, header, cell, _ = prepared
    edge = edge_named(cell, name)
    schedule, (window, end, stop) = quiet.stimulus(cell, header, edge, 20.0)
    found = {pin: [direction for _, direction, _ in sorted(edges)]
             for pin, edges in schedule.edges.items()}
    assert found == moves
    # the measured edge is the last one, and the tail is as long as the rest after it
    last = max((start, pin) for pin, edges in schedule.edges.items() for start, _, _ in edges)
    assert last == (window, edge.pin)
    assert stop - end == pytest.approx(plan.settle(header, quiet.light(header)))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(prepared):
    kit, header, cell, netlist = prepared
    edges = [edge_named(cell, "D_rise_CLK0_IQN1_IQNN0")]
    modelcard = kit.model_card("tt")
    return quiet.build_decks(cell, header, str(netlist), str(modelcard),
                             [netlist, modelcard, kit.osdi], edges=edges, slews=[10.0, 20.0],
                             dut=SWITCH)


@pytest.mark.parametrize("name", ["q_vdd", "q_tail", "t_in", "v_max_0"])
def test_missing_value(prepared, built, name):
    _, header, cell, _ = prepared
    meta = built[0].meta["points"][0]
    values = clean_values(cell, header, meta)
    del values[name]
    with pytest.raises(MeasureError, match=f"no value for {name}"):
        quiet.measure_point(cell, header, meta, values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True])
def test_garbled_value(prepared, built, value):
    _, header, cell, _ = prepared
    meta = built[0].meta["points"][0]
    values = clean_values(cell, header, meta)
    values["q_vdd"] = value
    with pytest.raises(MeasureError, match="not a finite number"):
        quiet.measure_point(cell, header, meta, values)


@pytest.mark.parametrize("share, fails", [(0.0999, False), (0.1001, True)])
@pytest.mark.parametrize("name", ["v_min_0", "v_max_0"])
def test_output_held(prepared, built, share, fails, name):
    _, header, cell, _ = prepared
    meta = built[0].meta["points"][0]
    values = clean_values(cell, header, meta)
    values[name] += (-share if name == "v_min_0" else share) * header.vdd
    if name == "v_max_0":
        # QN is held high, so the excursion above it is tested from below the rail
        values[name] = header.vdd * (1 - share)
        values["v_min_0"] = values[name]
    if fails:
        with pytest.raises(MeasureError, match="not quiet"):
            quiet.measure_point(cell, header, meta, values)
    else:
        quiet.measure_point(cell, header, meta, values)


def test_input_edge_off_schedule(prepared, built):
    _, header, cell, _ = prepared
    meta = built[0].meta["points"][0]
    values = clean_values(cell, header, meta)
    values["t_in"] += 0.02 * header.unit_scale["time_unit"]
    with pytest.raises(MeasureError, match="input threshold time"):
        quiet.measure_point(cell, header, meta, values)


def test_missing_point(prepared, built):
    _, header, cell, _ = prepared
    with pytest.raises(MeasureError, match="has no results"):
        quiet.collect(cell, header, built, [{}])


# ------------------------------------------------------------------------------
# Energies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tail, fails", [(0.0199, False), (0.0201, True)])
@pytest.mark.parametrize("order", [0, 1])
def test_tail_against_largest_of_pin(prepared, tail, fails, order):
    _, _, cell, _ = prepared
    first = edge_named(cell, "D_rise_CLK0_IQN1_IQNN0")
    second = edge_named(cell, "D_fall_CLK0_IQN1_IQNN0")
    pair = [first, second] if order == 0 else [second, first]
    # the small edge's tail is judged against the larger energy of the same pin
    energies = {pair[0]: [1e-16], pair[1]: [5e-16]}
    tails = {pair[0]: [tail * 5e-16], pair[1]: [0.0]}
    found = {edge: {"slews": [20.0]} for edge in pair}
    misses = power.check_tails(found, energies, tails)
    assert bool(misses) == fails
    if fails:
        assert pair[0].name in misses[0]


def test_quiet_energy_less_leakage(prepared):
    _, header, cell, _ = prepared
    edge = edge_named(cell, "D_rise_CLK1_IQN1_IQNN0")
    found = {edge: {"slews": [20.0], "charge": [-2e-16], "tail_charge": [-1e-19],
                    "window": [1e-10], "tail": [5e-11]}}
    watts = {0: 1e-9, 1: 3e-9}
    seen = []

    def leakage(state):
        seen.append(dict(state))
        return watts[state["D"]]
    energies, tails = power.quiet_energy(cell, header, found, leakage)
    # mean of the states before (D = 0) and after (D = 1) over the window
    assert energies[edge][0] == pytest.approx(2e-16 * header.vdd - 2e-9 * 1e-10, rel=1e-9, abs=0)
    assert tails[edge][0] == pytest.approx(1e-19 * header.vdd - 3e-9 * 5e-11, rel=1e-9, abs=0)
    assert {"CLK": 1, "D": 0, "IQN": 1} in seen and {"CLK": 1, "D": 1, "IQN": 1} in seen
    unsubtracted, _ = power.quiet_energy(cell, header, found, None)
    assert unsubtracted[edge][0] == pytest.approx(2e-16 * header.vdd, rel=1e-9, abs=0)


def test_arc_energy_states_and_sign(prepared):
    _, header, cell, _ = prepared
    arc = cell.arcs[0]
    slews, loads = [20.0], [2.88]
    record = {"related": "CLK", "pin": "QN",
              "charge": {edge: {"index_1": slews, "index_2": loads, "values": [[charge]]}
                         for edge, charge in (("rise", -3e-15), ("fall", -1e-15))}}
    seen = []

    def leakage(state):
        seen.append(dict(state))
        return 1e-9 if state["CLK"] else 0.0
    found = power.arc_energy(cell, header, arc, record, leakage)
    window = found["window"]["rise"][0][0]
    assert found["energy"]["rise"][0][0] == pytest.approx(3e-15 * header.vdd - 0.5e-9 * window,
                                                            rel=1e-9, abs=0)
    assert found["energy"]["fall"][0][0] == pytest.approx(
        1e-15 * header.vdd - 0.5e-9 * found["window"]["fall"][0][0], rel=1e-9, abs=0)
    # rise of QN: D = 0 captured over a stored 1
    assert {"CLK": 0, "D": 0, "IQN": 0} in seen and {"CLK": 1, "D": 0, "IQN": 1} in seen


# ------------------------------------------------------------------------------
# Second source: an ideal switch charging a known capacitor (ngspice)
# ------------------------------------------------------------------------------

def test_switch_draws_c_v_squared(prepared, built, tmp_path):
    kit, header, cell, _ = prepared
    with Runner(tmp_path, kit.osdi, jobs=2, progress=False) as runner:
        found = quiet.collect(cell, header, built, runner.run(built))
        assert runner.ran == 1
    energies, _ = power.quiet_energy(cell, header, found, None)
    (edge, values), = energies.items()
    assert len(values) == 2
    for value in values:
        assert value == pytest.approx(KNOWN * header.vdd ** 2, rel=0.01, abs=0)
