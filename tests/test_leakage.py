# ==============================================================================
# test_leakage.py      Leakage states, their power and the leakage check
# ==============================================================================

import math

import pytest

from strobewave import plan
from strobewave.measure import MeasureError, leakage
from strobewave.qa import leakage as check

VDD = 0.7


@pytest.fixture
def cell(header):
    found = plan.load_cell("DFFHQNx1")
    plan.bind_ports(found, ["VSS", "VDD", "CLK", "D", "QN"], "DFFHQNx1_ASAP7_75t_R")
    header.windows = plan.Windows(75, 18)
    yield found
    header.windows = None


def values(schedule, header, state, vdd_late, vdd_early=None, d_late=0.0):
    """What a clean run prints for one held state."""
    unit = header.unit_scale["time_unit"]
    early = vdd_late if vdd_early is None else vdd_early
    return {"t_stop": schedule.stop * unit, "v_end": header.vdd * state["IQN"],
            "i_vdd_late": vdd_late, "i_vdd_early": early, "i_clk_late": 0.0, "i_clk_early": 0.0,
            "i_d_late": d_late, "i_d_early": d_late}


def test_states_and_when(cell):
    found = leakage.states(cell)
    assert len(found) == 8
    names = [leakage.when(cell, state) for state in found]
    assert len(set(names)) == 8
    for name in names:
        assert {term.lstrip("!") for term in name.split(" & ")} == {"CLK", "D", "QN"}


def test_storing_each_level(cell):
    assert cell.captured(leakage.storing(cell, 1, {"D": 1}))["IQN"] == 1
    assert cell.captured(leakage.storing(cell, 0, {"D": 0}))["IQN"] == 0


def test_power_of_every_source(cell, header):
    state = {"CLK": 0, "D": 1, "IQN": 1}
    schedule = leakage.stimulus(cell, header, state)
    entry = leakage.measure_state(cell, header, state, schedule,
                                  values(schedule, header, state, -2e-10, d_late=-1e-11))
    # VDD and the D driver at the supply both deliver
    assert entry["power"] == pytest.approx(VDD * 2e-10 + VDD * 1e-11, rel=1e-9, abs=0)
    assert entry["settled"]


def test_current_into_vdd_keeps_its_sign(cell, header):
    state = {"CLK": 1, "D": 0, "IQN": 0}
    schedule = leakage.stimulus(cell, header, state)
    entry = leakage.measure_state(cell, header, state, schedule,
                                  values(schedule, header, state, 3e-11))
    assert entry["power"] == pytest.approx(-VDD * 3e-11, rel=1e-9, abs=0)


@pytest.mark.parametrize("early, settled", [(-2.0e-10, True), (-2.1e-10, False)])
def test_settled_just_past_its_limit(cell, header, early, settled):
    state = {"CLK": 0, "D": 0, "IQN": 0}
    schedule = leakage.stimulus(cell, header, state)
    entry = leakage.measure_state(cell, header, state, schedule,
                                  values(schedule, header, state, -2e-10, early))
    assert entry["settled"] is settled


@pytest.mark.parametrize("garbled", [math.nan, "x", None, True])
def test_garbled_current_fails(cell, header, garbled):
    state = {"CLK": 0, "D": 0, "IQN": 0}
    schedule = leakage.stimulus(cell, header, state)
    found = values(schedule, header, state, -2e-10)
    found["i_vdd_late"] = garbled
    with pytest.raises(MeasureError, match="no finite value for i_vdd_late"):
        leakage.measure_state(cell, header, state, schedule, found)


def test_wrong_stored_level_fails(cell, header):
    state = {"CLK": 0, "D": 0, "IQN": 1}
    schedule = leakage.stimulus(cell, header, state)
    found = values(schedule, header, state, -2e-10)
    found["v_end"] = 0.0
    with pytest.raises(MeasureError, match="not at the level of the state"):
        leakage.measure_state(cell, header, state, schedule, found)


def test_state_power_and_missing_state(cell):
    state = {"CLK": 0, "D": 0, "IQN": 0}
    entries = [{"state": state, "power": 1e-10, "when": "!CLK & !D & !QN"}]
    assert leakage.state_power({"states": entries}, {**state, "IQNN": 1}) == 1e-10
    with pytest.raises(MeasureError, match="no state matching"):
        leakage.state_power({"states": entries}, {"CLK": 1, "D": 0, "IQN": 0})


# ------------------------------------------------------------------------------
# Leakage check
# ------------------------------------------------------------------------------

CONFIG = {"hold": 40000, "bound_pct": 5.0, "bound_pw": 10.0}


def row(written, measured):
    return {"when": "CLK & D & !QN", "written": None if written is None else written * 1e-12,
            "measured": measured * 1e-12, "drift": 0.0}


@pytest.mark.parametrize("written, measured, misses", [
    (314.9, 300.0, 0), (315.1, 300.0, 1), (284.9, 300.0, 1),
    (109.9, 100.0, 0), (110.1, 100.0, 1), (89.9, 100.0, 1),
    (None, 100.0, 1),
])
def test_bound_just_past_its_limit(written, measured, misses):
    assert len(check.judge([row(written, measured)], CONFIG)) == misses


@pytest.mark.parametrize("order", [1, -1])
def test_one_miss_of_two_in_either_order(order):
    rows = [row(100.0, 100.0), row(120.0, 100.0)][::order]
    assert len(check.judge(rows, CONFIG)) == 1


LIBERTY = """library (x) {
  leakage_power_unit : "1pW";
  cell (c) {
    leakage_power () { when : "CLK & !D & QN"; value : 150.5; related_pg_pin : VDD; }
    leakage_power () { when : "!CLK & !D & QN"; value : 160; related_pg_pin : VDD; }
  }
}
"""


def test_written_leakage_read():
    found = check.written_leakage(LIBERTY, "c")
    assert found[check.normal("QN & CLK & !D")] == pytest.approx(150.5e-12, rel=1e-12, abs=0)
    assert found[check.normal("!CLK&!D&QN")] == pytest.approx(160e-12, rel=1e-12, abs=0)


def test_written_leakage_errors():
    with pytest.raises(check.CheckError, match="does not parse"):
        check.written_leakage("library (x) { cell (", "c")
    with pytest.raises(check.CheckError, match="leakage_power_unit"):
        check.written_leakage(LIBERTY.replace('"1pW"', '"1pA"'), "c")
    with pytest.raises(check.CheckError, match="holds 0 cells named nokit_cell"):
        check.written_leakage(LIBERTY, "nokit_cell")


def test_missing_model_fails(tmp_path):
    with pytest.raises(check.CheckError, match="model file missing"):
        check.check_cell("DFFHQNx1", "tt", tmp_path)


def test_missing_run_fails(cell, header):
    state = {"CLK": 0, "D": 0, "IQN": 0}
    schedule = leakage.stimulus(cell, header, state)

    class Deck:
        points = ["s000"]
        meta = {"points": [{"state": state, "schedule": schedule}]}

    with pytest.raises(MeasureError, match="leakage of !CLK & !D & !QN: no result"):
        leakage.collect(cell, header, [Deck()], [{}])


class StopsOnce:
    """A runner on which ngspice stops the first deck once."""

    def __init__(self, header):
        self.header = header
        self.calls = 0
        self.first = None
        runner = self

        class Cache:
            def get(self, digest):
                return None if digest == runner.first else {"points": {}}
        self.cache = Cache()

    def run(self, built, label=""):
        self.calls += 1
        if self.calls == 1:
            self.first = built[0].hash
            raise leakage.RunError("ngspice reported 'timestep too small'")
        found = []
        for deck in built:
            meta = deck.meta["points"][0]
            found.append({deck.points[0]: values(meta["schedule"], self.header, meta["state"],
                                                 -2e-10)})
        return found


def test_stopped_deck_runs_again_at_a_finer_step(cell, header):
    runner = StopsOnce(header)
    wanted = leakage.states(cell)[:2]
    entries, again = leakage.run_states(cell, header, runner, "cell.sp", str(header.path),
                                        [header.path], wanted, 100, "leakage")
    assert again == [leakage.when(cell, wanted[0])]
    assert [entry["when"] for entry in entries] == [leakage.when(cell, wanted[1]),
                                                    leakage.when(cell, wanted[0])]
    first = leakage.build_decks(cell, header, "cell.sp", str(header.path), [header.path],
                                wanted[:1], 100)[0]
    retried = leakage.build_decks(cell, header, "cell.sp", str(header.path), [header.path],
                                  wanted[:1], 100, again=True)[0]
    assert ".option klu noinit abstol=1e-11 maxord=1\n" in retried.text
    assert ".option klu noinit abstol=1e-11\n" in first.text
