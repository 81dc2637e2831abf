# ==============================================================================
# test_window.py      Settling windows measured for each corner
# ==============================================================================

import pytest

from strobewave import build, deck as decks, header as headers, plan
from strobewave.measure import MeasureError, ecsm_levels, edge, window
from strobewave.runner import Runner

LIGHT, HEAVY = 0.72, 46.08


def tails(scale):
    """Tails of a made-up corner at the four calibration points, in ps."""
    return {("rise", 5.0, LIGHT): 60.0 * scale, ("rise", 320.0, LIGHT): -90.0 * scale,
            ("fall", 5.0, LIGHT): 55.0 * scale, ("fall", 320.0, LIGHT): -95.0 * scale,
            ("rise", 5.0, HEAVY): 640.0 * scale, ("rise", 320.0, HEAVY): 500.0 * scale,
            ("fall", 5.0, HEAVY): 620.0 * scale, ("fall", 320.0, HEAVY): 480.0 * scale}


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    return build.prepare("DFFHQNx1", "tt", tmp_path_factory.mktemp("window"))


def fake_edge(header, arc, schedule, slew, load, completion):
    """What ngspice prints for an output whose last ECSM crossing comes `completion`
    after the input edge ends: a crossing past the transient's end is not printed."""
    unit = header.unit_scale["time_unit"]
    levels = ecsm_levels(header)
    threshold = header.fraction("input_threshold_pct_rise")
    t_in = schedule.window + decks.crossing(header, "rise", slew, threshold)
    input_end = schedule.window + decks.duration(header, "rise", slew)
    values = {"t_stop": schedule.stop * unit, "c_load": load * header.unit_scale["capacitive_load_unit"],
              "t_in": t_in * unit, "q_vdd": -1e-15,
              "v_end": header.vdd if schedule.stop > input_end + completion else 0.0}
    for index, level in enumerate(levels):
        at = input_end + completion * level / max(levels)
        if at < schedule.stop:
            values[edge.level_name(index)] = at * unit
    return values


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_takes_the_longest_tail_at_each_load(header):
    base, per_load, longest = window.fit(header, tails(1.0))
    assert longest == {LIGHT: 60.0, HEAVY: 640.0}
    slope = (640.0 - 60.0) / (HEAVY - LIGHT)
    assert per_load == pytest.approx(window.SAFETY * slope)
    assert base == pytest.approx(window.SAFETY * (60.0 - slope * LIGHT), abs=1.0)
    assert base >= window.SAFETY * (60.0 - slope * LIGHT)


@pytest.mark.parametrize("first, second", [(60.0, 70.0), (70.0, 60.0)])
def test_fit_longest_in_either_order(header, first, second):
    found = tails(1.0)
    found[("rise", 5.0, LIGHT)] = first
    found[("fall", 5.0, LIGHT)] = second
    assert window.fit(header, found)[2][LIGHT] == 70.0


def test_fit_refuses(header):
    with pytest.raises(MeasureError, match="two loads"):
        window.fit(header, {("rise", 5.0, LIGHT): 1.0})
    found = {key: -1.0 for key in tails(1.0)}
    with pytest.raises(MeasureError, match="before the input edge ends"):
        window.fit(header, found)


def test_settle_needs_windows(header):
    bare = headers.read_header(header.path)
    with pytest.raises(plan.PlanError, match="not measured"):
        plan.settle(bare, LIGHT)
    with pytest.raises(plan.PlanError, match="no settling windows"):
        plan.Windows.from_record({"base": 10})


# ------------------------------------------------------------------------------
# A slow corner's edge
# ------------------------------------------------------------------------------

def test_slow_edge_measured_at_its_corner_window(prepared):
    _, header, cell, _ = prepared
    arc = cell.arcs[0]
    levels = ecsm_levels(header)
    quick = plan.Windows(*window.fit(header, tails(1.0))[:2])
    completion = 2.0 * quick.settle(HEAVY)
    slow = plan.Windows(*window.fit(header, tails(completion / 640.0))[:2])

    # windows measured at the quick corner end before the slow edge completes
    header.windows = quick
    schedule = edge.stimulus(cell, header, arc, "rise", 5.0, HEAVY)
    meta = {"edge": "rise", "slew": 5.0, "load": HEAVY, "schedule": schedule}
    values = fake_edge(header, arc, schedule, 5.0, HEAVY, completion)
    with pytest.raises(MeasureError, match="CLK to QN rise at slew 5, load 46.08: no value"):
        edge.measure_point(header, arc, meta, values, levels)

    # the slow corner's own windows measure it
    header.windows = slow
    schedule = edge.stimulus(cell, header, arc, "rise", 5.0, HEAVY)
    meta["schedule"] = schedule
    values = fake_edge(header, arc, schedule, 5.0, HEAVY, completion)
    found = edge.measure_point(header, arc, meta, values, levels)
    assert window.tail(header, 5.0, found) == pytest.approx(completion)


class NeverDone:
    """A runner whose output never completes its edge."""

    hashes = set()

    def run(self, built, label=""):
        return [{point: {"t_stop": 1.0} for point in deck.points} for deck in built]


def test_edge_that_never_completes_fails(prepared):
    kit, header, cell, netlist = prepared
    with pytest.raises(MeasureError, match=r"did not complete within 6 trials.*CLK to QN rise at "
                                           r"slew 5, load 0.72"):
        window.calibrate(cell, header, NeverDone(), str(netlist), str(kit.model_card("tt")),
                         [netlist, kit.model_card("tt"), kit.osdi])
    assert header.windows is None


# ------------------------------------------------------------------------------
# Real corners (ngspice)
# ------------------------------------------------------------------------------

def test_fast_corner_not_longer_than_slow(tmp_path):
    found = {}
    for corner in ("ff", "ss"):
        kit, header, cell, netlist = build.prepare("DFFHQNx1", corner, tmp_path / "netlist")
        modelcard = kit.model_card(corner)
        with Runner(tmp_path, kit.osdi, jobs=2, progress=False) as runner:
            found[corner] = window.calibrate(cell, header, runner, str(netlist), str(modelcard),
                                             [netlist, modelcard, kit.osdi])
        loads = header.template("delay").indices[1]
    for load in loads:
        assert found["ff"].settle(load) <= found["ss"].settle(load)
    assert found["ss"].record["trials"][-1]["open"] == 0
