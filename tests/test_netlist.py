# ==============================================================================
# test_netlist.py      Prepared cell netlists for ngspice and OSDI
# ==============================================================================

import re

import pytest

from strobewave import netlist
from strobewave.qa import kitcell
from strobewave.kit import KitError

CELL = "DFFHQNx1_ASAP7_75t_R"


def cards(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def defined(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


@pytest.fixture(scope="module")
def prepared(kit):
    return netlist.prepare(kit.netlist, CELL)


# ------------------------------------------------------------------------------
# The kit cell
# ------------------------------------------------------------------------------

def test_no_m_card(prepared):
    assert not [line for line in cards(prepared) if line[0] in "mM"]


def test_no_width(prepared):
    for line in cards(prepared):
        assert not [token for token in line.split() if token.lower().startswith("w=")], line


def test_n_cards_keep_length_and_fins(prepared):
    devices = [line for line in cards(prepared) if line[0] == "N"]
    assert len(devices) == 24
    for line in devices:
        tokens = line.split()
        assert [token for token in tokens if token.startswith("L=")], line
        assert [token for token in tokens if re.fullmatch(r"nfin=\d+", token)], line


def test_cell_first(prepared):
    assert cards(prepared)[0].split()[:2] == [".subckt", CELL]
    assert defined(prepared)[0] == CELL


def test_called_subcircuits_present(prepared):
    names = set(defined(prepared))
    called = [netlist.instance_master(line) for line in cards(prepared) if line[0] in "xX"]
    assert called
    assert all(name.startswith("PM_") for name in called)
    assert set(called) <= names
    assert len(names) == len(defined(prepared))


def test_ports(prepared):
    assert netlist.ports(prepared, CELL) == ["VSS", "VDD", "CLK", "D", "QN"]
    with pytest.raises(KitError, match="QQQx1 is not in the netlist"):
        netlist.ports(prepared, "QQQx1")


def test_write_keeps_unchanged_file(tmp_path, kit):
    target = netlist.write(kit.netlist, CELL, tmp_path)
    stamp = target.stat().st_mtime_ns
    assert netlist.write(kit.netlist, CELL, tmp_path) == target
    assert target.stat().st_mtime_ns == stamp


# ------------------------------------------------------------------------------
# Small cases
# ------------------------------------------------------------------------------

def test_small_cell(cases):
    text = netlist.prepare(cases / "small_kit.sp", "INVx1_ASAP7_75t_R")
    devices = [line for line in cards(text) if line[0] in "nN"]
    assert devices == ["NM0 Y N_A VSS VSS nmos_rvt L=2e-08 nfin=3",
                       "Nm1 Y N_A VDD VDD pmos_rvt l=2e-08 nfin=3"]
    assert defined(text) == ["INVx1_ASAP7_75t_R", "PM_INVx1_ASAP7_75t_R%A"]
    assert "a comment inside the cell" not in text


def test_undefined_call(cases):
    with pytest.raises(KitError, match=r"calls PM_BUFx1_ASAP7_75t_R%A, which the netlist does not define"):
        netlist.prepare(cases / "small_kit.sp", "BUFx1_ASAP7_75t_R")


def test_missing_cell(cases):
    with pytest.raises(KitError, match="QQQx1_ASAP7_75t_R is not in the netlist"):
        netlist.prepare(cases / "small_kit.sp", "QQQx1_ASAP7_75t_R")


def test_defined_twice(tmp_path, cases):
    text = (cases / "small_kit.sp").read_text()
    path = tmp_path / "twice.sp"
    path.write_text(text + "\n.subckt BUFx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    with pytest.raises(KitError, match="BUFx1_ASAP7_75t_R is defined twice"):
        netlist.prepare(path, "INVx1_ASAP7_75t_R")


# ------------------------------------------------------------------------------
# Resistors written as shorts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, short", [("1e-05", True), ("0.000999", True), ("1e-03", False),
                                          ("1m", False), ("0.9m", True), ("10.5", False)])
def test_resistor_just_past_the_short_limit(tmp_path, cases, value, short):
    text = (cases / "small_kit.sp").read_text().replace("r1 1 2 10.5", f"r1 1 2 {value}")
    path = tmp_path / "kit.sp"
    path.write_text(text)
    prepared = netlist.prepare(path, "INVx1_ASAP7_75t_R")
    assert ("vr1 1 2 0" in cards(prepared)) is short
    assert any(card.startswith(f"r1 1 2 {value}") for card in cards(prepared)) is not short
    checked = kitcell.cell_text(path, "INVx1_ASAP7_75t_R")
    assert ("vr1 1 2 0" in checked.splitlines()) is short


def test_resistor_without_a_value_fails(tmp_path, cases):
    text = (cases / "small_kit.sp").read_text().replace("r1 1 2 10.5", "r1 1 2 ten")
    path = tmp_path / "kit.sp"
    path.write_text(text)
    with pytest.raises(KitError, match="has no value in ohms"):
        netlist.prepare(path, "INVx1_ASAP7_75t_R")
    with pytest.raises(kitcell.KitCellError, match="has no value in ohms"):
        kitcell.cell_text(path, "INVx1_ASAP7_75t_R")


def test_kit_shorts_are_the_ten_micro_ohm_resistors(prepared, kit):
    kit_values = [card.split()[3] for card in cards(kit.netlist.read_text())
                  if card[:1] in "rR"]
    assert min(float(value) for value in kit_values if float(value) > 1e-5) > netlist.SHORT_BELOW
    shorts = [card for card in cards(prepared) if card[:1] in "vV"]
    assert shorts and all(card.split()[3] == "0" for card in shorts)
