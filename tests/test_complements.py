# ==============================================================================
# test_complements.py      Select-pin constraints over two complements
# ==============================================================================

import math

import pytest

from strobewave.measure import MeasureError, constraint
from strobewave.measure.constraint import Table, governed_record, search_tables
from strobewave.measure.search import RESOLUTION

SCAN = [-250, -100, -40, -15, -5, 0, 5, 15, 40, 100, 250]
INDEX_1 = [5, 10, 20, 40]
INDEX_2 = [5, 20, 80]
FIRST = {"D": 0, "SI": 1}
SECOND = {"D": 1, "SI": 0}


def tables(flips, order=(0, 1)):
    """Two complements of SE setup rise, listed in the given order.

    `flips` maps a complement's label to its flip as a function of the point.
    """
    found, first = [], None
    for number, levels in enumerate([FIRST, SECOND][index] for index in order):
        table = Table("setup_rising", "setup", "SE", "CLK", "rise", list(INDEX_1), list(INDEX_2),
                      levels=levels, complement=number, complements=2, first=first)
        first = first or table
        found.append(table)
    return found


def simulator(flips, runs=None):
    def simulate(probes):
        verdicts = []
        for table, (i, j), separation in probes:
            flip = flips[constraint.label(table.levels)](i, j)
            if runs is not None:
                runs.append((constraint.label(table.levels), (i, j), separation))
            if flip is None:
                verdicts.append((False, None))
            else:
                verdicts.append((separation >= flip, math.tanh((flip - separation) / 3)))
        return verdicts
    return simulate


# store 1 needs 16.9 ps and store 0 needs 29.7 ps at the first point, as in the
# second review's case; both grow with the slews and stay apart
STORE_1 = lambda i, j: 16.9 + 2.0 * i + 1.5 * j
STORE_0 = lambda i, j: 29.7 + 2.5 * i + 1.0 * j
FLIPS = {"D=0,SI=1": STORE_1, "D=1,SI=0": STORE_0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_is_written_and_governs(order):
    found = tables(FLIPS, order)
    search_tables(found, SCAN, simulator(FLIPS))
    record = governed_record(found)
    assert record["failed"] == []
    for i in range(len(INDEX_1)):
        for j in range(len(INDEX_2)):
            flip = STORE_0(i, j)
            assert flip <= record["values"][i][j] <= flip + RESOLUTION
            assert record["governing"][i][j] == "D=1,SI=0"
            assert record["searches"][i][j]["value"] == record["values"][i][j]
    labels = [entry["label"] for entry in record["complements"]]
    assert labels == [constraint.label([FIRST, SECOND][index]) for index in order]
    other = labels.index("D=0,SI=1")
    assert record["complements"][other]["values"][0][0] == pytest.approx(16.9, abs=RESOLUTION)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_governing_changes_across_the_table(order):
    # the two requirements cross between the first and second constrained slew
    flips = {"D=0,SI=1": lambda i, j: 20.0 + 10.0 * i, "D=1,SI=0": lambda i, j: 25.0 + 1.0 * i}
    found = tables(flips, order)
    search_tables(found, SCAN, simulator(flips))
    record = governed_record(found)
    assert [row[0] for row in record["governing"]] == ["D=1,SI=0", "D=0,SI=1", "D=0,SI=1",
                                                       "D=0,SI=1"]


def test_second_complement_starts_from_the_first():
    runs = []
    found = tables(FLIPS)
    search_tables(found, SCAN, simulator(FLIPS, runs))
    second = [separation for label, point, separation in runs if label == "D=1,SI=0"]
    # no scan: every run of the second complement lies near a bracket of the first
    assert min(second) > 0
    assert found[1].searches[(0, 0)].order[:2] == pytest.approx(
        [found[0].searches[(0, 0)].passing - 1.0, found[0].searches[(0, 0)].passing + 1.0])
    first_runs = sum(search.count for search in found[0].searches.values())
    second_runs = sum(search.count for search in found[1].searches.values())
    assert second_runs < first_runs


def test_failed_complement_fails_its_point():
    flips = {"D=0,SI=1": STORE_1,
             "D=1,SI=0": lambda i, j: None if (i, j) == (2, 1) else STORE_0(i, j)}
    found = tables(flips)
    search_tables(found, SCAN, simulator(flips))
    record = governed_record(found)
    assert record["values"][2][1] is None
    assert record["governing"][2][1] is None
    assert record["failed"] == ["(20, 20): the search of complement D=1,SI=0 failed"]


def test_first_complement_failed_leaves_the_second_unsearched():
    flips = {"D=0,SI=1": lambda i, j: None if (i, j) == (1, 1) else STORE_1(i, j),
             "D=1,SI=0": STORE_0}
    found = tables(flips)
    search_tables(found, SCAN, simulator(flips))
    assert found[1].searches[(1, 1)].status == "failed"
    assert found[1].searches[(1, 1)].count == 0
    record = governed_record(found)
    assert record["values"][1][1] is None
    assert "D=0,SI=1, D=1,SI=0" in record["failed"][0]


def test_lost_verdicts_fail():
    found = tables(FLIPS)
    with pytest.raises(MeasureError, match="verdicts came back"):
        search_tables(found, SCAN, lambda probes: [])


def test_one_complement_record_is_unchanged():
    flips = {"-": STORE_1}
    table = Table("setup_rising", "setup", "D", "CLK", "rise", list(INDEX_1), list(INDEX_2))
    search_tables([table], SCAN, simulator(flips))
    record = governed_record([table])
    assert "complements" not in record and "governing" not in record
    assert record["values"][0][0] == pytest.approx(16.9, abs=RESOLUTION)


# ------------------------------------------------------------------------------
# Model file
# ------------------------------------------------------------------------------

from strobewave import model as models  # noqa: E402


@pytest.fixture
def governed(model, header):
    """The synthetic model with its setup rise table searched in two complements."""
    template = header.template("constraint")
    found, first = [], None
    for number, levels in enumerate([FIRST, SECOND]):
        table = Table("setup_rising", "setup", "D", "CLK", "rise", list(template.indices[0]),
                      list(template.indices[1]), levels=levels, complement=number, complements=2,
                      first=first)
        first = first or table
        found.append(table)
    search_tables(found, SCAN, simulator(FLIPS))
    record = governed_record(found)
    record["template"] = template.name
    model["constraints"][0]["tables"]["rise_constraint"] = record
    return model


def test_model_with_complements(governed):
    models.check(governed)


def test_model_written_value_not_largest(governed):
    table = governed["constraints"][0]["tables"]["rise_constraint"]
    store_1 = next(entry for entry in table["complements"] if entry["label"] == "D=0,SI=1")
    table["governing"][3][4] = "D=0,SI=1"
    table["values"][3][4] = store_1["values"][3][4]
    table["searches"][3][4] = store_1["searches"][3][4]
    with pytest.raises(models.ModelError, match="not the governing complement's largest"):
        models.check(governed)


@pytest.mark.parametrize("edit, message", [
    (lambda table: table["governing"][0].__setitem__(0, "D=1,SI=1"), "is not one of"),
    (lambda table: table["searches"][0].__setitem__(0, table["complements"][0]["searches"][0][0]),
     "not the passing end"),
    (lambda table: table["complements"][1]["searches"][2][2].__setitem__("status", "failed"),
     "search failed"),
    (lambda table: table["complements"].pop(), "not two or more"),
    (lambda table: table["complements"][1].__setitem__("label", "D=0,SI=1"), "not two or more"),
    (lambda table: table.pop("governing"), "governing complement None"),
])
def test_model_complement_refusals(governed, edit, message):
    edit(governed["constraints"][0]["tables"]["rise_constraint"])
    with pytest.raises(models.ModelError, match=message):
        models.check(governed)
