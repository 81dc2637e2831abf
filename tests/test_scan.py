# ==============================================================================
# test_scan.py      Scan flip-flop description, test mode and Liberty
# ==============================================================================

import copy

import pytest
from liberty.parser import parse_liberty

from strobewave import liberty, model as models, plan
from strobewave.measure import edge, power, pulse, quiet
from strobewave.measure.pulse import Probe
from strobewave.runner import RunError

DESCRIPTION = (plan.CELLS / "SDFH.toml").read_text()
TEST_CELL = '[test_cell]\nnext_state = "!D"\n'


def scan_cell():
    return plan.load_cell("SDFHx1")


def write(tmp_path, text):
    (tmp_path / "SDFH.toml").write_text(text)
    return tmp_path


def edited(tmp_path, old, new):
    assert DESCRIPTION.count(old) == 1
    return write(tmp_path, DESCRIPTION.replace(old, new))


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

# SE D SI, and the level that the mux passes to the stored IQNN
MUX = [
    (0, 0, 0, 0),
    (0, 0, 1, 0),
    (0, 1, 0, 1),
    (0, 1, 1, 1),
    (1, 0, 0, 0),
    (1, 0, 1, 1),
    (1, 1, 0, 0),
    (1, 1, 1, 1),
]


@pytest.mark.parametrize("se, d, si, want", MUX)
def test_scan_mux_next_state(se, d, si, want):
    cell = scan_cell()
    stored = cell.captured({"SE": se, "D": d, "SI": si})
    assert stored == {"IQNN": want, "IQN": 1 - want}
    assert cell.output_level("QN", stored) == 1 - want


# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------

def test_scan_model():
    assert plan.scan_model(scan_cell()) == {
        "ff": {"state": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D"},
        "pins": {
            "CLK": {"direction": "input"},
            "D": {"direction": "input"},
            "SI": {"direction": "input", "signal_type": "test_scan_in"},
            "SE": {"direction": "input", "signal_type": "test_scan_enable"},
            "QN": {"direction": "output", "function": "IQN", "signal_type": "test_scan_out_inverted"},
        },
    }
    assert plan.scan_model(plan.load_cell("DFFHQNx1")) is None


@pytest.mark.parametrize("function, want", [("IQN", "test_scan_out_inverted"),
                                            ("IQNN", "test_scan_out")])
def test_scan_output_sense(function, want):
    cell = scan_cell()
    cell.pins["QN"]["function"] = function
    assert plan.scan_output(cell, "QN") == want


def test_output_that_ignores_the_scan_data():
    cell = scan_cell()
    cell.pins["QN"]["function"] = "IQN & IQNN"
    with pytest.raises(plan.PlanError, match="neither follows nor inverts the stored SI"):
        plan.scan_output(cell, "QN")


@pytest.mark.parametrize("role", ["scan_data", "scan_enable"])
def test_second_scan_pin_refused(role):
    cell = scan_cell()
    cell.pins["D"]["role"] = role
    with pytest.raises(plan.PlanError, match=f"needs one {role} pin, has 2"):
        plan.scan_pins(cell)


@pytest.mark.parametrize("new, says", [
    # wrong at every vector, wrong where SE is high, the scan path, and wrong in one vector
    ('next_state = "D"', "gives 0 at D=0 SI=0 SE=0"),
    ('next_state = "!D & !SE"', "gives 0 at D=0 SI=0 SE=1"),
    ('next_state = "!SI"', "gives 0 at D=0 SI=1 SE=0"),
    ('next_state = "!(D + (SI * SE))"', "gives 0 at D=0 SI=1 SE=1"),
    ('next_state = "!Q"', "names Q, not an input"),
    ('next_state = "!(D"', r"\[test_cell\] next_state"),
    ('state = "!D"', "holds next_state alone"),
])
def test_test_cell_refused(tmp_path, new, says):
    folder = edited(tmp_path, TEST_CELL, TEST_CELL.replace('next_state = "!D"', new))
    with pytest.raises(plan.PlanError, match=says):
        plan.load_cell("SDFHx1", folder)


def test_scan_cell_without_test_cell(tmp_path):
    folder = edited(tmp_path, TEST_CELL, "")
    with pytest.raises(plan.PlanError, match="needs a \\[test_cell\\]"):
        plan.load_cell("SDFHx1", folder)


def test_test_cell_without_scan(tmp_path):
    text = (plan.CELLS / "DFFHQN.toml").read_text() + "\n" + TEST_CELL
    (tmp_path / "DFFHQN.toml").write_text(text)
    with pytest.raises(plan.PlanError, match="no scan_data or scan_enable pin"):
        plan.load_cell("DFFHQNx1", tmp_path)


# ------------------------------------------------------------------------------
# Pulse width side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("state, want", [
    ({"D": 0, "SI": 0, "SE": 0}, {"D": 1, "SI": 0, "SE": 0}),
    ({"D": 1, "SI": 0, "SE": 0}, {"D": 0, "SI": 0, "SE": 0}),
    ({"D": 1, "SI": 1, "SE": 1}, {"D": 1, "SI": 0, "SE": 1}),
    # SI or SE alone would do, and the first in counting order is taken
    ({"D": 1, "SI": 0, "SE": 1}, {"D": 1, "SI": 0, "SE": 0}),
])
def test_opposite_levels_move_one_pin(state, want):
    cell = scan_cell()
    found = plan.opposite_levels(cell, state)
    assert found == want
    assert sum(found[name] != state[name] for name in state) == 1
    assert cell.captured(found) != cell.captured(state)


PULSE_STATES = "states    = [{ D = 0, SI = 0, SE = 0 }, { D = 1, SI = 0, SE = 0 }]"


@pytest.mark.parametrize("new, says", [
    ("states    = [{ D = 0, SI = 0 }]", "leaves SE unset"),
    ("states    = [{ D = 0, SI = 0, SE = 2 }]", "is not 0 or 1"),
    ("states    = [{ D = 0, SI = 0, SE = 0, CLK = 1 }]", "names CLK, not a data input"),
])
def test_pulse_width_state_refused(tmp_path, new, says):
    with pytest.raises(plan.PlanError, match=says):
        plan.load_cell("SDFHx1", edited(tmp_path, PULSE_STATES, new))


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    from strobewave import build
    kit, header, cell, netlist = build.prepare("SDFHx1", "tt", tmp_path_factory.mktemp("scan"),
                                               )
    # windows of a made-up corner, in ps
    header.windows = plan.Windows(150, 12)
    return kit, header, cell, netlist


@pytest.mark.parametrize("level", ["high", "low"])
def test_pulse_schedule_moves_d_alone(prepared, level):
    _, header, cell, _ = prepared
    stimulus, times = pulse.schedule(cell, header, Probe(level, {"D": 1, "SI": 0, "SE": 0}, 20.0, 40.0))
    assert stimulus.initial == {"CLK": 0, "D": 0, "SI": 0, "SE": 0}
    assert sorted(stimulus.edges) == ["CLK", "D"]
    assert (times["old"], times["expected"]) == (1, 0)
    assert pulse.when(cell, {"D": 1, "SI": 0, "SE": 0}) == "D & !SI & !SE"


def scan_model(model):
    """The synthetic flop model given the scan pins and test mode of SDFHx1."""
    found = copy.deepcopy(model)
    cell = scan_cell()
    found["cell"] = "SDFHx1_ASAP7_75t_R"
    found["ports"] = ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]
    found["pin_order"] = ["CLK", "SE", "D", "SI", "QN"]
    found["ff"] = dict(cell.ff)
    for name in ("SI", "SE"):
        found["pins"][name] = {**copy.deepcopy(found["pins"]["D"]), "role": cell.pins[name]["role"]}
    found["test_cell"] = plan.scan_model(cell)
    return found


def test_liberty_test_cell(model, header):
    text = liberty.write([scan_model(model)], header, "strobewave_tt_test", "strobewave test")
    cell = parse_liberty(text).get_groups("cell")[0]
    assert cell.get_groups("ff")[0]["next_state"] == "!((SE * SI) + (!SE * D))"
    tests = cell.get_groups("test_cell")
    assert len(tests) == 1
    test = tests[0]
    assert test.get_groups("ff")[0]["next_state"] == "!D"
    assert test.get_groups("ff")[0]["clocked_on"] == "CLK"
    pins = {str(group.args[0]): group for group in test.get_groups("pin")}
    assert list(pins) == ["CLK", "SE", "D", "SI", "QN"]
    assert {name: str(group["signal_type"]) for name, group in pins.items()
            if group["signal_type"] is not None} == {
        "SE": "test_scan_enable", "SI": "test_scan_in", "QN": "test_scan_out_inverted"}
    assert str(pins["QN"]["direction"]) == "output" and pins["QN"]["function"] == "IQN"
    assert all(str(pins[name]["direction"]) == "input" for name in ("CLK", "SE", "D", "SI"))


def test_no_test_cell_without_scan(model, header):
    text = liberty.write([model], header, "strobewave_tt_test", "strobewave test")
    assert parse_liberty(text).get_groups("cell")[0].get_groups("test_cell") == []


@pytest.mark.parametrize("edit, says", [
    (lambda test: test["pins"].pop("SI"), "differ from the cell's"),
    (lambda test: test["pins"]["D"].update(signal_type="test_scan_in"),
     "2 pins of signal_type test_scan_in"),
    (lambda test: test["pins"]["SE"].pop("signal_type"), "0 pins of signal_type test_scan_enable"),
    (lambda test: test["ff"].pop("next_state"), "ff lacks next_state"),
    (lambda test: test.pop("pins"), "holds no pins"),
])
def test_garbled_test_cell_refused(model, edit, says):
    found = scan_model(model)
    edit(found["test_cell"])
    with pytest.raises(models.ModelError, match=says):
        models.check(found, "scan")


# ------------------------------------------------------------------------------
# Quiet decks that ngspice stops
# ------------------------------------------------------------------------------

def test_quiet_edges_of_a_scan_cell():
    quiet_edges, moving = quiet.edges_of(scan_cell())
    # four pins in eight side states with two stored levels and two directions, less the
    # clock rises that store a new level
    assert (len(quiet_edges), len(moving)) == (120, 8)
    assert all(edge.pin == "CLK" and edge.direction == "rise" for edge in moving)
    whens = {power.when_of(scan_cell(), edge.side, edge.stored) for edge in quiet_edges + moving
             if edge.pin == "SE"}
    assert len(whens) == 16 and "CLK&!D&SI&QN" in whens
