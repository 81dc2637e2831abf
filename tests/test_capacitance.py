# ==============================================================================
# test_capacitance.py      Input capacitance of known capacitors
# ==============================================================================

import copy

import pytest

from strobewave import build, plan
from strobewave.measure import MeasureError, capacitance
from strobewave.runner import Runner

KNOWN = {"CLK": 0.5, "D": 1.25}
# the output is tied down so that no node floats
DUT = "cknown CLK 0 0.5f\ncknown2 D 0 1.25f\nrq QN 0 1k"


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    kit, header, cell, netlist = build.prepare("DFFHQNx1", "tt", tmp_path_factory.mktemp("capacitance"))
    # windows of a made-up corner, in ps: the known capacitors settle at once
    header.windows = plan.Windows(150, 12)
    return kit, header, cell, netlist


@pytest.fixture(scope="module")
def built(prepared):
    kit, header, cell, netlist = prepared
    modelcard = kit.model_card("tt")
    return capacitance.build_decks(cell, header, str(netlist), str(modelcard),
                                   [netlist, modelcard, kit.osdi], dut=DUT)


def fake_results(header, built, values, first=None):
    """Results that a clean run would print, with the given capacitance of each state.

    The first toggle gives the same values unless its own are given.
    """
    unit = header.unit_scale["time_unit"]
    charge = header.vdd * header.unit_scale["capacitive_load_unit"]
    results = []
    for deck in built:
        points = {}
        for meta, point in zip(deck.meta["points"], deck.points):
            toggles = {"second": values[point], "first": (first or values)[point]}
            printed = {"t_stop": meta["schedule"].stop * unit}
            for (toggle, direction), (start, _) in meta["windows"].items():
                rise, fall = toggles[toggle]
                printed[f"t_{direction}_{toggle}"] = \
                    capacitance.crossing_at(header, start, direction) * unit
                printed[f"q_{direction}_{toggle}"] = \
                    -rise * charge if direction == "rise" else fall * charge
            points[point] = printed
        results.append(points)
    return results


# ------------------------------------------------------------------------------
# Known capacitors (ngspice)
# ------------------------------------------------------------------------------

def test_known_capacitors(prepared, built, tmp_path):
    kit, header, _, _ = prepared
    assert [deck.points for deck in built] == [["CLK_0", "CLK_1"], ["D_0", "D_1"]]
    with Runner(tmp_path, kit.osdi, jobs=2, progress=False) as runner:
        found = capacitance.collect(header, built, runner.run(built))
        assert runner.ran == 2
    assert sorted(found) == ["CLK", "D"]
    for pin, want in KNOWN.items():
        for state in found[pin]["states"]:
            for name in ("rise", "fall", "first_rise", "first_fall"):
                assert state[name] == pytest.approx(want, rel=0.01)
        assert found[pin]["capacitance"] == pytest.approx(want, rel=0.01)


# ------------------------------------------------------------------------------
# Collection from made-up results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((0.5, 0.4), (0.3, 0.45)), ((0.3, 0.45), (0.5, 0.4))])
def test_greatest_state(prepared, built, first, second):
    header = prepared[1]
    values = {"CLK_0": first, "CLK_1": second, "D_0": (1.0, 1.0), "D_1": (1.0, 1.0)}
    clock = capacitance.collect(header, built, fake_results(header, built, values))["CLK"]
    assert clock["rise_capacitance"] == pytest.approx(0.5)
    assert clock["fall_capacitance"] == pytest.approx(0.45)
    assert clock["rise_capacitance_range"] == pytest.approx([0.3, 0.5])
    assert clock["fall_capacitance_range"] == pytest.approx([0.4, 0.45])
    assert clock["capacitance"] == pytest.approx(0.5)


def test_greatest_of_rise_and_fall(prepared, built):
    header = prepared[1]
    values = {"CLK_0": (0.3, 0.6), "CLK_1": (0.3, 0.6), "D_0": (1.0, 0.9), "D_1": (1.0, 0.9)}
    found = capacitance.collect(header, built, fake_results(header, built, values))
    assert found["CLK"]["capacitance"] == pytest.approx(0.6)
    assert found["D"]["capacitance"] == pytest.approx(1.0)


def test_first_toggle_not_written(prepared, built):
    header = prepared[1]
    values = {"CLK_0": (0.4, 0.4), "CLK_1": (0.4, 0.4), "D_0": (0.5, 0.5), "D_1": (0.45, 0.45)}
    first = {"CLK_0": (0.4, 0.4), "CLK_1": (0.4, 0.4), "D_0": (0.6, 0.5), "D_1": (0.55, 0.45)}
    data = capacitance.collect(header, built, fake_results(header, built, values, first))["D"]
    assert data["capacitance"] == pytest.approx(0.5)
    assert data["rise_capacitance_range"] == pytest.approx([0.45, 0.5])
    assert [state["first_rise"] for state in data["states"]] == pytest.approx([0.6, 0.55])
    assert [state["rise"] for state in data["states"]] == pytest.approx([0.5, 0.45])


@pytest.fixture
def clean(prepared, built):
    values = {point: (0.5, 0.5) for point in ("CLK_0", "CLK_1", "D_0", "D_1")}
    return fake_results(prepared[1], built, values)


@pytest.mark.parametrize("name", capacitance.names())
def test_missing_value(prepared, built, clean, name):
    broken = copy.deepcopy(clean)
    del broken[1]["D_1"][name]
    with pytest.raises(MeasureError, match=f"no value for {name}"):
        capacitance.collect(prepared[1], built, broken)


def test_missing_point(prepared, built, clean):
    broken = copy.deepcopy(clean)
    del broken[0]["CLK_1"]
    with pytest.raises(MeasureError, match="point CLK_1 has no results"):
        capacitance.collect(prepared[1], built, broken)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), "3.2e-16x", None, True])
@pytest.mark.parametrize("name", ["q_rise_second", "q_fall_first", "t_fall_second", "t_stop"])
def test_garbled_value(prepared, built, clean, name, value):
    broken = copy.deepcopy(clean)
    broken[1]["D_0"][name] = value
    with pytest.raises(MeasureError, match=f"{name} is .*, not a finite number"):
        capacitance.collect(prepared[1], built, broken)


@pytest.mark.parametrize("offset, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_short_transient(prepared, built, clean, offset, fails):
    header = prepared[1]
    changed = copy.deepcopy(clean)
    changed[0]["CLK_0"]["t_stop"] -= offset * header.unit_scale["time_unit"]
    if fails:
        with pytest.raises(MeasureError, match="transient end"):
            capacitance.collect(header, built, changed)
    else:
        capacitance.collect(header, built, changed)


@pytest.mark.parametrize("offset, fails", [(0.9e-2, False), (1.1e-2, True), (-1.1e-2, True)])
@pytest.mark.parametrize("toggle", capacitance.TOGGLES)
@pytest.mark.parametrize("direction", capacitance.EDGES)
def test_crossing_off_schedule(prepared, built, clean, toggle, direction, offset, fails):
    header = prepared[1]
    changed = copy.deepcopy(clean)
    changed[1]["D_1"][f"t_{direction}_{toggle}"] += offset * header.unit_scale["time_unit"]
    if fails:
        with pytest.raises(MeasureError, match=f"{toggle} {direction} of the pin"):
            capacitance.collect(header, built, changed)
    else:
        capacitance.collect(header, built, changed)


@pytest.mark.parametrize("name", ["q_rise_second", "q_fall_second", "q_rise_first", "q_fall_first"])
def test_wrong_sign(prepared, built, clean, name):
    broken = copy.deepcopy(clean)
    broken[0]["CLK_1"][name] *= -1
    with pytest.raises(MeasureError, match="charge over swing"):
        capacitance.collect(prepared[1], built, broken)


def test_zero_charge(prepared, built, clean):
    broken = copy.deepcopy(clean)
    broken[0]["CLK_0"]["q_fall_second"] = 0.0
    with pytest.raises(MeasureError, match="charge over swing gives 0 on the second fall"):
        capacitance.collect(prepared[1], built, broken)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_two_slow_toggles(prepared, built):
    header = prepared[1]
    slew = capacitance.slow(header)
    for deck in built:
        for meta in deck.meta["points"]:
            windows = meta["windows"]
            edges = meta["schedule"].edges[meta["pin"]]
            toggles = [(start, direction, rate) for start, direction, rate in edges
                       if start >= windows["first", "rise"][0]]
            assert toggles == [(windows[key][0], key[1], slew) for key in
                               (("first", "rise"), ("first", "fall"),
                                ("second", "rise"), ("second", "fall"))]
            ends = [windows[key] for key in windows]
            assert all(end == start for (_, end), (start, _) in zip(ends, ends[1:]))
            assert meta["schedule"].stop == windows["second", "fall"][1]
