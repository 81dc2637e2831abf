# ==============================================================================
# test_max_capacitance.py      Largest load inside the slew axis
# ==============================================================================

import pytest

from strobewave.measure import MeasureError
from strobewave.measure.edge import max_capacitance

LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def arc(pin, rise, fall, loads=LOADS):
    """An arc whose worst transition row is given; the other rows lie below it."""
    tables = {}
    for edge, row in (("rise", rise), ("fall", fall)):
        tables[f"{edge}_transition"] = {"index_1": [5, 320], "index_2": list(loads),
                                        "values": [[value * 0.5 for value in row], list(row)]}
    return {"pin": pin, "tables": tables}


INSIDE = [20, 26, 38, 62, 111, 210, 300]
PAST = [20, 26, 38, 62, 111, 210.64, 413.04]


def test_hand_calculation(header):
    # DFFHQNx1 at tt, run fb7e75f6507e: worst rise transition 210.637 ps at
    # 23.04 fF and 413.039 ps at 46.08 fF against the 320 ps slew axis, so
    # 23.04 + (320 - 210.637) / (413.039 - 210.637) * 23.04 = 35.4891 fF
    found = max_capacitance(header, [arc("QN", [20, 26, 38, 62, 111, 210.637, 413.039], INSIDE)],
                            "QN")
    assert found == pytest.approx(35.4891, abs=1e-4)


def test_inside_the_axis_is_the_last_load(header):
    assert max_capacitance(header, [arc("Q", INSIDE, INSIDE)], "Q") == 46.08


def test_just_past_the_axis(header):
    row = INSIDE[:-1] + [320.001]
    found = max_capacitance(header, [arc("Q", INSIDE, row)], "Q")
    assert 46.07 < found < 46.08
    assert max_capacitance(header, [arc("Q", INSIDE[:-1] + [320.0], INSIDE)], "Q") == 46.08


@pytest.mark.parametrize("rise, fall", [(PAST, INSIDE), (INSIDE, PAST)])
def test_worst_edge_in_both_orders(header, rise, fall):
    assert max_capacitance(header, [arc("QN", rise, fall)], "QN") == pytest.approx(
        23.04 + (320 - 210.64) / (413.04 - 210.64) * 23.04)


def test_other_pins_ignored(header):
    arcs = [arc("QN", INSIDE, INSIDE), arc("Q", PAST, PAST)]
    assert max_capacitance(header, arcs, "QN") == 46.08


@pytest.mark.parametrize("arcs, pin, message", [
    ([], "Q", "no arc drives it"),
    ([arc("Q", [330, 331, 332, 333, 334, 335, 336], INSIDE)], "Q", "past the slew axis"),
    ([arc("Q", [20, 26, 38, 38, 111, 210, 300], [20, 26, 38, 38, 111, 210, 300])], "Q",
     "does not grow with load"),
    ([arc("Q", INSIDE, INSIDE), arc("Q", INSIDE, INSIDE, loads=[1, 2, 3, 4, 5, 6, 7])], "Q",
     "differ in their loads"),
])
def test_refusals(header, arcs, pin, message):
    with pytest.raises(MeasureError, match=message):
        max_capacitance(header, arcs, pin)
