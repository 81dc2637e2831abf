# ==============================================================================
# test_leakage.py      Leakage states, their power and the leakage check
# ==============================================================================

import math

import pytest

from strobewave.nets import Device, Flat, Resistor

from strobewave import plan
from strobewave import deck as decks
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


# A made-up solution of DFFHQNx1's pins: two inner nets joined by a resistor,
# a stack net and three devices, with the currents into each terminal.
FLAT = Flat(nets=["xdut.a", "xdut.b", "xdut.stack"],
            devices=[Device("n.xdut.n0", ["xdut.a", "clk", "vdd", "vdd"]),
                     Device("n.xdut.n1", ["qn", "xdut.b", "xdut.stack", "vss"]),
                     Device("n.xdut.n2", ["xdut.stack", "d", "vss", "vss"])],
            resistors=[Resistor("xdut.r1", ("xdut.a", "xdut.b"), 10.0)])


def solution(a=0.7, b=0.7, stack=0.05, qn=0.0, currents=None):
    """Printed values of a solve: nets n_0000.. in FLAT's order and then QN."""
    found = {"n_0000": a, "n_0001": b, "n_0002": stack, "n_0003": qn}
    currents = currents or [[-2e-10, 0.0, 2e-10, 0.0], [3e-11, 0.0, -3e-11, 0.0],
                            [5e-11, -1e-12, -4.9e-11, 0.0]]
    for number, found_currents in enumerate(currents):
        for terminal, current in zip("dgsb", found_currents):
            found[f"d_{number:04d}_{terminal}"] = current
    return found


STATE = {"CLK": 0, "D": 1, "IQN": 0}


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


def test_dissipated_power_by_hand(cell, header):
    volts, currents = leakage.read_solution(cell, header, STATE, FLAT, solution(), "test")
    # n0: 2e-10 A from VDD (0.7) to a (0.7): no drop; n1: 3e-11 A from QN (0)
    # to the stack (0.05); n2: 5e-11 A into the stack's drain at 0.05, 1e-12 A
    # into the gate at D (0.7), 4.9e-11 A out of the source at 0
    by_hand = (-2e-10 * 0.7 + 2e-10 * 0.7) + (3e-11 * 0.0 - 3e-11 * 0.05) \
        + (5e-11 * 0.05 - 1e-12 * 0.7 - 4.9e-11 * 0.0)
    assert leakage.dissipated(FLAT, volts, currents) == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert volts["d"] == 0.7 and volts["clk"] == 0.0 and volts["vdd"] == header.vdd


def test_resistor_power_counts(cell, header):
    volts, currents = leakage.read_solution(cell, header, STATE, FLAT,
                                            solution(a=0.7, b=0.6), "test")
    plain = leakage.dissipated(Flat(FLAT.nets, FLAT.devices, []), volts, currents)
    assert leakage.dissipated(FLAT, volts, currents) - plain == pytest.approx(0.1 ** 2 / 10.0,
                                                                              rel=1e-9, abs=0)


def test_short_dissipates_nothing(cell, header):
    volts, currents = leakage.read_solution(cell, header, STATE, FLAT,
                                            solution(a=0.7, b=0.6), "test")
    plain = leakage.dissipated(Flat(FLAT.nets, FLAT.devices, []), volts, currents)
    shorted = Flat(FLAT.nets, FLAT.devices, [Resistor("xdut.vr1", ("xdut.a", "xdut.b"), 0.0)])
    assert leakage.dissipated(shorted, volts, currents) == plain


@pytest.mark.parametrize("left, fails", [(0.9e-6 * 2e-10, False), (1.1e-6 * 2e-10, True)])
def test_device_closure_just_past_its_limit(cell, header, left, fails):
    currents = [[-2e-10, 0.0, 2e-10 - left, 0.0], [0.0] * 4, [0.0] * 4]
    found = solution(currents=currents)
    if fails:
        with pytest.raises(MeasureError, match="sum to .* not to zero"):
            leakage.read_solution(cell, header, STATE, FLAT, found, "test")
    else:
        leakage.read_solution(cell, header, STATE, FLAT, found, "test")


@pytest.mark.parametrize("garbled", [math.nan, "x", None, True])
def test_garbled_or_missing_value_fails(cell, header, garbled):
    found = solution()
    found["d_0001_s"] = garbled
    with pytest.raises(MeasureError, match="no finite value for d_0001_s"):
        leakage.read_solution(cell, header, STATE, FLAT, found, "test")
    del found["d_0001_s"]
    with pytest.raises(MeasureError, match="no finite value for d_0001_s"):
        leakage.read_solution(cell, header, STATE, FLAT, found, "test")


def test_logic_nets_of_groups():
    # a and b are joined by r1, and b drives a gate: the group is named a
    assert leakage.logic_nets(FLAT) == ["xdut.a"]


@pytest.mark.parametrize("order", [1, -1])
def test_residuals_largest_first_in_either_order(order):
    devices = [Device("n.xdut.n0", ["xdut.a", "clk", "vdd", "vdd"]),
               Device("n.xdut.n2", ["xdut.stack", "d", "vss", "vss"])][::order]
    currents = [[1e-12, 0, -1e-12, 0], [-5e-12, 0, 5e-12, 0]][::order]
    flat = Flat(FLAT.nets, devices, FLAT.resistors)
    assert leakage.residuals(flat, currents) == [("xdut.stack", -5e-12), ("xdut.a", 1e-12)]


def test_solution_keeps_the_stored_level(cell, header):
    volts, _ = leakage.read_solution(cell, header, STATE, FLAT, solution(), "test")
    start = dict(volts)
    # the stack net drives no gate and may move from where the clock-in left it
    start["xdut.stack"] = 0.6
    leakage.check_levels(cell, header, STATE, volts, start, FLAT, "test")


@pytest.mark.parametrize("net, before, after, message", [
    ("qn", None, 0.071, "QN is at 0.101 of the supply"),
    ("xdut.a", 0.7, 0.34, "moved from 1.000 to 0.486"),
    ("xdut.a", 0.0, 0.7, "moved from 0.000 to 1.000"),
    ("xdut.a", 0.35, 0.7, "at no rail"),
])
def test_a_flipped_solution_fails(cell, header, net, before, after, message):
    volts, _ = leakage.read_solution(cell, header, STATE, FLAT, solution(), "test")
    start = dict(volts)
    if before is not None:
        start[net] = before
    volts[net] = after
    with pytest.raises(MeasureError, match=message):
        leakage.check_levels(cell, header, STATE, volts, start, FLAT, "test")


def test_output_just_inside_its_rail(cell, header):
    volts, _ = leakage.read_solution(cell, header, STATE, FLAT, solution(qn=0.069), "test")
    leakage.check_levels(cell, header, STATE, volts, volts, FLAT, "test")


def test_supply_power_of_every_source(cell, header):
    # VDD and the D driver at the supply both deliver; a current into VDD keeps its sign
    assert leakage.supply_power(cell, header, STATE, {"VDD": -2e-10, "CLK": 5e-12, "D": -1e-11}) \
        == pytest.approx(VDD * 2e-10 + VDD * 1e-11, rel=1e-9, abs=0)
    assert leakage.supply_power(cell, header, {**STATE, "D": 0},
                                {"VDD": 3e-11, "CLK": 0.0, "D": -1e-11}) \
        == pytest.approx(-VDD * 3e-11, rel=1e-9, abs=0)


def test_hold_powers_of_the_last_two_quarters(cell, header):
    values = {"i_vdd_late": -2e-10, "i_clk_late": 0.0, "i_d_late": -1e-11,
              "i_vdd_early": -3e-10, "i_clk_early": 0.0, "i_d_early": 0.0}
    late, early = leakage.hold_powers(cell, header, STATE, values, "test")
    assert late == pytest.approx(VDD * 2.1e-10, rel=1e-9, abs=0)
    assert early == pytest.approx(VDD * 3e-10, rel=1e-9, abs=0)
    del values["i_d_early"]
    with pytest.raises(MeasureError, match="no finite value for i_d_early"):
        leakage.hold_powers(cell, header, STATE, values, "test")


@pytest.mark.parametrize("power, move, met", [
    (300e-12, 2.99e-12, True), (300e-12, 3.01e-12, False),
    (50e-12, 0.99e-12, True), (50e-12, 1.01e-12, False),
])
def test_spread_aim_just_past_its_limit(power, move, met):
    moves = {"reltol": {"power": power + move}, "abstol": {"power": power - move / 2},
             "vntol": {"failed": "did not converge"}}
    spread = leakage.spread_of(power, moves)
    assert spread == pytest.approx(move, rel=1e-9, abs=0)
    assert leakage.spread_met(power, spread) is met


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_the_largest_move_in_either_order(order):
    keys = ["reltol", "abstol"][::order]
    moves = dict(zip(keys, [{"power": 101e-12}, {"power": 97e-12}][::order]))
    assert leakage.spread_of(100e-12, moves) == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_no_converged_tightening_has_no_spread():
    assert leakage.spread_of(1e-10, {"reltol": {"failed": "did not converge"}}) is None
    assert not leakage.spread_met(1e-10, None)


def test_decks_print_every_net_and_device(cell, header, tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* empty\n")
    flat = Flat(FLAT.nets, [Device(d.name, d.terminals, "nmos_rvt nfin=2") for d in FLAT.devices],
                FLAT.resistors)
    short = leakage.shorted_cell(cell, flat, "../cell.sp", [netlist, header.path])
    assert short.netlist == "../cell_dc.sp" and short.includes[0] == tmp_path / "cell_dc.sp"
    assert short.dut == "xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R_dc"
    start = {net: 0.1 for net in leakage.solved_nets(cell, FLAT)}
    start["xdut.b"] = 0.2
    # a and b are one net of the shorted cell, at a's voltage
    assert short.narrow(start) == {"xdut.g000": 0.1, "xdut.g001": 0.1, "qn": 0.1}
    assert short.widen({"xdut.g000": 0.3, "xdut.g001": 0.0, "qn": 0.7})["xdut.b"] == 0.3
    deck = leakage.rest_deck(cell, header, str(header.path), short, STATE, short.narrow(start),
                             leakage.TOLERANCES)
    assert ".option klu reltol=0.001 abstol=1e-12 vntol=1e-06" in deck.text
    assert ".nodeset v(xdut.g001)=0.1" in deck.text and ".nodeset v(qn)=0.1" in deck.text
    assert "vD D 0 0.7" in deck.text and "vCLK CLK 0 0" in deck.text
    assert 'let n_0001 = v("xdut.g001")' in deck.text
    assert "let d_0002_b = @n.xdut.n2[isub]" in deck.text
    assert "optran 1 0 0 0 0 0" in deck.text
    assert "xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R_dc" in deck.text
    held = leakage.held_deck(cell, header, "cell.sp", str(header.path), [netlist, header.path],
                             FLAT, STATE, start, 100)
    assert ".ic v(xdut.b)=0.2" in held.text and 'v("xdut.a")[last]' in held.text


def test_clock_in_at_the_edge_step_and_long_hold_static(cell, header, tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* empty\n")
    clock_in = leakage.clock_in_decks(cell, header, "cell.sp", str(header.path),
                                      [netlist, header.path], FLAT, [STATE])[0]
    fast = header.template("delay").indices[0][0]
    step = decks.step_text(leakage.max_step(header, fast) * 1e-12)
    assert f" 0 {step}\n" in clock_in.text and "maxord" not in clock_in.text
    assert ".option klu noinit abstol=1e-11\n" in clock_in.text and "meas tran" not in clock_in.text
    assert clock_in.meta["schedule"].stop - clock_in.meta["schedule"].window == pytest.approx(
        leakage.CLOCK_IN * header.windows.settle(leakage.light(header)), rel=1e-9)

    start = {net: 0.1 for net in leakage.solved_nets(cell, FLAT)}
    long = leakage.held_deck(cell, header, "cell.sp", str(header.path), [netlist, header.path],
                             FLAT, STATE, start, 80000, average=True)
    window = header.windows.settle(leakage.light(header))
    assert f" 0 {decks.step_text(window * 1e-12)}\n" in long.text
    assert "alter @v" not in long.text and "vD D 0 0.7" in long.text
    assert "meas tran i_vdd_late avg i(vdd)" in long.text and "print i_d_early" in long.text
    assert 'let n_0003 = v("qn")[last]' in long.text
    assert long.meta["stop"] == pytest.approx(80000 * window, rel=1e-9)


def test_missing_netlist_fails(cell, tmp_path):
    with pytest.raises(MeasureError, match="netlist missing"):
        leakage.flat_cell(cell, [tmp_path / "nokit.sp"])


def test_state_power_and_missing_state(cell):
    state = {"CLK": 0, "D": 0, "IQN": 0}
    entries = [{"state": state, "power": 1e-10, "when": "!CLK & !D & !QN"}]
    assert leakage.state_power({"states": entries}, {**state, "IQNN": 1}) == 1e-10
    with pytest.raises(MeasureError, match="no state matching"):
        leakage.state_power({"states": entries}, {"CLK": 1, "D": 0, "IQN": 0})


# ------------------------------------------------------------------------------
# Leakage check
# ------------------------------------------------------------------------------

CONFIG = {"hold_rest": 10000, "hold": 80000, "settled_pct": 0.5, "settled_pw": 0.5,
          "bound_pct": 5.0, "bound_pw": 10.0}


def row(written, held, long=None, settled=True):
    return {"when": "CLK & D & !QN", "written": None if written is None else written * 1e-12,
            "held": None if held is None else held * 1e-12, "held_failed": "the run failed",
            "long": (held if long is None else long) * 1e-12, "long_failed": "",
            "long_settled": settled}


@pytest.mark.parametrize("written, held, misses", [
    (314.9, 300.0, 0), (315.1, 300.0, 1), (284.9, 300.0, 1), (285.1, 300.0, 0),
    (109.9, 100.0, 0), (110.1, 100.0, 1), (89.9, 100.0, 1),
    (None, 100.0, 1), (100.0, None, 1),
])
def test_bound_just_past_its_limit(written, held, misses):
    assert len(check.judge([row(written, held, long=written or 100.0)], CONFIG)) == misses


@pytest.mark.parametrize("settled, misses", [(True, 1), (False, 0)])
def test_long_hold_judged_only_where_settled(settled, misses):
    assert len(check.judge([row(100.0, 100.0, long=120.0, settled=settled)], CONFIG)) == misses


@pytest.mark.parametrize("order", [1, -1])
def test_one_miss_of_two_in_either_order(order):
    rows = [row(100.0, 100.0), row(120.0, 100.0, long=120.0)][::order]
    assert len(check.judge(rows, CONFIG)) == 1


@pytest.mark.parametrize("early, settled", [(300e-12 - 1.99e-12, True), (300e-12 - 2.01e-12, False),
                                            (300e-12 + 2.01e-12, False)])
def test_settled_just_past_its_limit(early, settled):
    # 0.5 % of 300 pW and 0.5 pW make 2 pW
    assert check.settled(300e-12, early, CONFIG) is settled


@pytest.mark.parametrize("edit", ["hold_rest = 10000\n", "bound_pct = 5.0\n"])
def test_config_missing_or_garbled_fails(tmp_path, edit):
    text = check.CONFIG.read_text()
    assert edit in text
    path = tmp_path / "leakage.toml"
    path.write_text(text.replace(edit, ""))
    with pytest.raises(check.CheckError, match="must be a positive number"):
        check.read_config(path)
    path.write_text(text.replace(edit, edit.split("=")[0] + '= "x"\n'))
    with pytest.raises(check.CheckError, match="must be a positive number"):
        check.read_config(path)
    with pytest.raises(check.CheckError, match="configuration missing"):
        check.read_config(tmp_path / "nokit.toml")


def test_report_names_each_state_and_its_runs():
    rows = [dict(row(100.0, 100.0), rest=100e-12, supply=120e-12, closure=-2e-11,
                 solved_by="newton", long_drift=1e-13,
                 spread={"spread_w": 1e-13, "power": 100e-12, "moves": {"reltol": {}}}),
            dict(row(200.0, None, long=200.0, settled=False), rest=200e-12, supply=210e-12,
                 closure=None, solved_by="held", long_drift=5e-12,
                 spread={"spread_w": None, "power": 200e-12, "moves": {}})]
    result = {"cell": "c", "corner": "tt", "model_run": "aaaa", "check_run": "bbbb", "rows": rows,
              "config": CONFIG, "misses": check.judge(rows, CONFIG), "parts": ["leakage"],
              "judged": True,
              "costs": {"held.sp": {"decks": 2, "points": 2, "seconds": 3.5, "failed": 1}}}
    text = check.report([result], "python -m strobewave.qa.leakage c/tt")
    assert "run aaaa" in text and "check run bbbb" in text and "Verdict: FAIL" in text
    assert "| 0.100 (0.100 %) (reltol / 10 failed) |" in text
    assert "not measured (held)" in text and "200.00, not settled" in text
    assert "- CLK & D & !QN: the run failed" in text
    assert "- held.sp: 2 runs, 3.5 s, 1 failed" in text


def test_model_spreads_read_and_garbled():
    model = {"leakage": {"states": [{"when": "CLK & D & !QN", "power": 1e-10, "spread_w": 1e-13,
                                     "spread": {}}]}}
    assert check.model_spreads(model)[check.normal("D & CLK & !QN")]["spread_w"] == 1e-13
    del model["leakage"]["states"][0]["spread_w"]
    with pytest.raises(check.CheckError, match="has no spread"):
        check.model_spreads(model)
    with pytest.raises(check.CheckError, match="holds no leakage states"):
        check.model_spreads({})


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


def test_missing_model_fails(tmp_path):
    with pytest.raises(check.CheckError, match="model file missing"):
        check.check_cell("DFFHQNx1", "tt", tmp_path)
