# ==============================================================================
# test_power_liberty.py      Internal power written from a synthetic model
# ==============================================================================

import copy

import pytest
from liberty.parser import parse_liberty

from strobewave import header as headers, liberty, logic, model as models, plan
from strobewave.measure import power, quiet

from conftest import add_part

GENERATOR = "strobewave test"
FEMTO = 1e-15


def arc_rise(slew, load):
    return (2.0 + 0.01 * slew + 0.49 * load) * FEMTO


def arc_fall(slew, load):
    return (0.9 + 0.002 * slew + 0.01 * load) * FEMTO


def edge_energy(number, slew):
    """A distinct energy for the quiet edge of each number, in joules."""
    return (0.1 * (number + 1) + 0.001 * slew) * FEMTO


def power_section(header, cell=None):
    """An internal_power section as build.characterise writes it, with known energies."""
    cell = cell or plan.load_cell("DFFHQNx1")
    slews, loads = header.template("power").indices
    passive = header.template("passive_power").indices[0]
    arc = {"related": "CLK", "pin": "QN", "index_1": list(slews), "index_2": list(loads),
           "energy": {"rise": [[arc_rise(s, c) for c in loads] for s in slews],
                      "fall": [[arc_fall(s, c) for c in loads] for s in slews]}}
    edges, _ = quiet.edges_of(cell)
    found = {edge: {"slews": list(passive), "window": [1e-10] * len(passive)} for edge in edges}
    energies = {edge: [edge_energy(number, slew) for slew in passive]
                for number, edge in enumerate(edges)}
    tails = {edge: [0.0] * len(passive) for edge in edges}
    return {"vdd": header.vdd, "leakage_subtracted": False,
            "template": header.template("power").name,
            "passive_template": header.template("passive_power").name,
            "arcs": [arc], "pins": power.pin_groups(cell, found, energies, tails)}


def add_power(model, header):
    model = copy.deepcopy(model)
    add_part(model, "internal_power", "internal_power", power_section(header))
    return model


def written(model, header):
    return parse_liberty(liberty.write([model], header, "strobewave_tt_test", GENERATOR))


def power_groups(library, pin):
    cell = library.get_groups("cell")[0]
    return cell.get_group("pin", pin).get_groups("internal_power")


def values(group):
    return [[float(item) for item in str(row).strip('"').split(",")] for row in group["values"]]


# ------------------------------------------------------------------------------
# Output edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swapped", [False, True])
def test_output_rise_and_fall_tables(model, header, swapped):
    model = add_power(model, header)
    energy = model["internal_power"]["arcs"][0]["energy"]
    if swapped:
        energy["rise"], energy["fall"] = energy["fall"], energy["rise"]
    groups = power_groups(written(model, header), "QN")
    assert len(groups) == 1
    group = groups[0]
    assert str(group["related_pin"]).strip('"') == "CLK"
    assert len(group.get_groups("rise_power")) == 1 and len(group.get_groups("fall_power")) == 1
    rise = values(group.get_groups("rise_power")[0])
    fall = values(group.get_groups("fall_power")[0])
    slews, loads = header.template("power").indices
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            share = 0.5 * load * FEMTO * header.vdd ** 2
            first, second = (arc_fall, arc_rise) if swapped else (arc_rise, arc_fall)
            assert rise[i][j] == pytest.approx((first(slew, load) - share) / FEMTO, rel=1e-5)
            assert fall[i][j] == pytest.approx((second(slew, load) - share) / FEMTO, rel=1e-5)
    # at the heaviest load the rise holds the larger energy unless swapped
    assert (rise[0][-1] > fall[0][-1]) != swapped


def test_pair_sums_to_supply(model, header):
    # rise plus fall of the written tables, with the reader's two load shares,
    # gives back the supply energy of the pair
    model = add_power(model, header)
    group = power_groups(written(model, header), "QN")[0]
    rise = values(group.get_groups("rise_power")[0])
    fall = values(group.get_groups("fall_power")[0])
    slews, loads = header.template("power").indices
    load = loads[2]
    share = 0.5 * load * header.vdd ** 2
    assert rise[2][2] + fall[2][2] + 2 * share == pytest.approx(
        (arc_rise(slews[2], load) + arc_fall(slews[2], load)) / FEMTO, rel=1e-5)


def test_energy_unit_follows_header(model, header, edited_header):
    # a header in pF and mV gives tables in 1e-12 * 1e-6 J
    path = edited_header("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);")
    text = path.read_text().replace('voltage_unit : "1V";', 'voltage_unit : "1mV";')
    path.write_text(text)
    other = headers.read_header(path)
    assert other.energy_unit == pytest.approx(1e-18, rel=1e-9, abs=0)
    assert header.energy_unit == pytest.approx(1e-15, rel=1e-9, abs=0)
    model = add_power(model, header)
    first = values(power_groups(written(model, header), "CLK")[1].get_groups("rise_power")[0])
    second = values(power_groups(written(model, other), "CLK")[1].get_groups("rise_power")[0])
    assert second[0][0] == pytest.approx(first[0][0] * 1000, rel=1e-5)


# ------------------------------------------------------------------------------
# Input pins
# ------------------------------------------------------------------------------

def test_when_names_only_pins(model, header):
    model = add_power(model, header)
    library = written(model, header)
    pins = set(model["pins"])
    whens = []
    for pin in ("CLK", "D"):
        for group in power_groups(library, pin):
            when = str(group["when"]).strip('"')
            assert set(logic.names(when)) <= pins - {pin}
            assert "QN" in logic.names(when)
            whens.append((pin, when))
    assert len(whens) == len(set(whens)) == 8


def test_arc_edge_is_zero_on_clock(model, header):
    # the clock rise that stores a new level belongs to the QN arc
    model = add_power(model, header)
    groups = {str(group["when"]).strip('"'): group for group in power_groups(written(model, header), "CLK")}
    for when in ("!D&!QN", "D&QN"):
        assert values(groups[when].get_groups("rise_power")[0]) == [[0.0] * 7]
        assert all(value > 0 for value in values(groups[when].get_groups("fall_power")[0])[0])
    for when in ("!D&QN", "D&!QN"):
        assert all(value > 0 for value in values(groups[when].get_groups("rise_power")[0])[0])


def test_quiet_values_written(model, header):
    model = add_power(model, header)
    library = written(model, header)
    for entry in model["internal_power"]["pins"]:
        group = next(group for group in power_groups(library, entry["pin"])
                     if str(group["when"]).strip('"') == entry["when"])
        for direction in ("rise", "fall"):
            if entry[direction] is None:
                continue
            found = values(group.get_groups(f"{direction}_power")[0])[0]
            assert found == pytest.approx([value / FEMTO for value in entry[direction]], rel=1e-5)


# ------------------------------------------------------------------------------
# Refused models
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.4", None])
def test_garbled_energy_refused(model, header, value):
    model = add_power(model, header)
    model["internal_power"]["pins"][1]["fall"][3] = value
    with pytest.raises(models.ModelError, match="energy"):
        liberty.write([model], header, "strobewave_tt_test", GENERATOR)


def test_missing_arc_energy_refused(model, header):
    model = add_power(model, header)
    del model["internal_power"]["arcs"][0]["energy"]["fall"]
    with pytest.raises(models.ModelError, match="lacks its fall energies"):
        liberty.write([model], header, "strobewave_tt_test", GENERATOR)


def test_short_arc_row_refused(model, header):
    model = add_power(model, header)
    model["internal_power"]["arcs"][0]["energy"]["rise"][2].pop()
    with pytest.raises(models.ModelError, match="columns"):
        liberty.write([model], header, "strobewave_tt_test", GENERATOR)
