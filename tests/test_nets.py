# ==============================================================================
# test_nets.py      Nets and devices of a cell instance, as ngspice names them
# ==============================================================================

import pytest

from strobewave import nets

CELL = "leak_cell"


@pytest.fixture
def text(cases):
    return (cases / "leak_cell.sp").read_text()


def test_inner_nets_devices_and_resistors(text):
    flat = nets.flatten(text, CELL)
    assert flat.nets == ["xdut.mid", "xdut.gate", "xdut.x_par.n%1"]
    assert [device.name for device in flat.devices] == ["n.xdut.nm0", "n.xdut.nm1",
                                                        "n.xdut.nm2", "n.xdut.nm3"]
    # drain, gate, source and bulk, port nets keeping their top-level names
    assert flat.devices[0].terminals == ["xdut.mid", "a", "vss", "vss"]
    assert flat.devices[3].terminals == ["out", "xdut.gate", "vdd", "vdd"]
    assert [(r.name, r.nets, r.ohms) for r in flat.resistors] == [
        ("xdut.x_par.r1", ("xdut.mid", "xdut.x_par.n%1"), 1e-05),
        ("xdut.x_par.r2", ("xdut.x_par.n%1", "xdut.gate"), 12.5)]


def test_instance_name_prefixes_every_net(text):
    flat = nets.flatten(text, CELL, instance="xcheck")
    assert flat.nets[0] == "xcheck.mid"
    assert flat.devices[0].name == "n.xcheck.nm0"


@pytest.mark.parametrize("word, ohms", [("1.5k", 1500.0), ("2e-08", 2e-08), ("3meg", 3e6),
                                        ("4", 4.0), ("10m", 0.01)])
def test_spice_numbers(word, ohms):
    assert nets.value(word, "r") == pytest.approx(ohms, rel=1e-12, abs=0)


@pytest.mark.parametrize("edit, message", [
    (("r2 n%1 b 12.5", "r2 n%1 b twelve"), "is not a number"),
    (("r2 n%1 b 12.5", "r2 n%1 b 0"), "is 0 ohms"),
    (("NM0 mid A VSS VSS", "MM0 mid A VSS VSS"), "is an M card"),
    (("x_par mid gate VSS par_net", "x_par mid gate par_net"), "has 2 nodes for the 3 ports"),
    (("x_par mid gate VSS par_net", "x_par mid gate VSS nokit_net"), "does not define"),
    (("NM2 OUT gate VSS VSS nmos_rvt", "NM2 OUT gate nmos_rvt"), "fewer than four nodes"),
    (("c1 n%1 gnd 0.01f", "l1 n%1 gnd 1n"), "of no kind"),
])
def test_garbled_netlist_fails(text, edit, message):
    with pytest.raises(nets.NetError, match=message):
        nets.flatten(text.replace(*edit), CELL)


def test_missing_cell_and_empty_cell_fail(text):
    with pytest.raises(nets.NetError, match="nokit_cell is not in the netlist"):
        nets.flatten(text, "nokit_cell")
    with pytest.raises(nets.NetError, match="holds no transistor"):
        nets.flatten(".subckt empty a b\nr1 a b 1\n.ends\n", "empty")
    with pytest.raises(nets.NetError, match="defined twice"):
        nets.flatten(text + "\n.subckt par_net a b\n.ends\n", CELL)


def test_groups_joined_by_resistors(text):
    flat = nets.flatten(text, CELL)
    assert nets.groups(flat) == {"xdut.mid": "xdut.mid", "xdut.gate": "xdut.mid",
                                 "xdut.x_par.n%1": "xdut.mid"}


def test_groups_named_by_a_port(text):
    flat = nets.flatten(text.replace("x_par mid gate VSS par_net", "x_par OUT gate VSS par_net")
                        .replace("NM0 mid A", "NM0 OUT A").replace("NM1 mid A", "NM1 OUT A"), CELL)
    assert set(nets.groups(flat).values()) == {"out"}


def test_two_ports_joined_fail(text):
    flat = nets.flatten(text.replace("x_par mid gate VSS par_net", "x_par OUT A VSS par_net"), CELL)
    with pytest.raises(nets.NetError, match="joins the ports"):
        nets.groups(flat)


def test_shorted_cell(text):
    flat = nets.flatten(text, CELL)
    card, short, mapping = nets.shorted(flat, CELL, ["VSS", "VDD", "A", "OUT"])
    assert card.splitlines()[2:] == [
        ".subckt leak_cell_dc vss vdd a out",
        "n0 g000 a vss vss nmos_rvt l=2e-08 nfin=2",
        "n1 g000 a vdd vdd pmos_rvt l=2e-08 nfin=2",
        "n2 out g000 vss vss nmos_rvt l=2e-08 nfin=2",
        "n3 out g000 vdd vdd pmos_rvt l=2e-08 nfin=2",
        ".ends"]
    assert short.nets == ["xdut.g000"] and short.resistors == []
    assert short.devices[2].terminals == ["out", "xdut.g000", "vss", "vss"]
    assert mapping == {"xdut.mid": "xdut.g000", "xdut.gate": "xdut.g000",
                       "xdut.x_par.n%1": "xdut.g000"}


def test_shorted_cell_with_a_missing_port_fails(text):
    flat = nets.flatten(text, CELL)
    with pytest.raises(nets.NetError, match="neither inner nor a port"):
        nets.shorted(flat, CELL, ["VSS", "VDD", "A"])


def test_zero_volt_short_joins_nets_as_zero_ohms(text):
    # the prepared netlist writes the kit's 10 micro-ohm resistors as such sources
    flat = nets.flatten(text.replace("r1 a n%1 1e-05", "vr1 a n%1 0"), CELL)
    assert [(r.name, r.nets, r.ohms) for r in flat.resistors][0] == (
        "xdut.x_par.vr1", ("xdut.mid", "xdut.x_par.n%1"), 0.0)
    assert set(nets.groups(flat).values()) == {"xdut.mid"}


def test_source_of_other_volts_fails(text):
    with pytest.raises(nets.NetError, match="is 0.1 volts, not a short"):
        nets.flatten(text.replace("r1 a n%1 1e-05", "vr1 a n%1 0.1"), CELL)
