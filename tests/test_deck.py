# ==============================================================================
# test_deck.py      Input edges from the driver waveform
# ==============================================================================

import math

import pytest

from strobewave import deck as decks
from strobewave.header import HeaderError

# rows of the tt header's driver waveform at 20 ps, from index_2 and values
FRACTIONS = [0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203,
             0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1]
TIMES_20 = [0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5,
            24.875, 26.625]


def test_rows_as_read(header):
    times, fractions = header.waveform("rise").edge(20)
    assert list(fractions) == FRACTIONS
    assert list(times) == TIMES_20


# crossing times, each worked out on paper from the two rows around it
@pytest.mark.parametrize("fraction, want", [
    (0.5, 8.5 + (0.5 - 0.437223) / (0.533203 - 0.437223) * (10.75 - 8.5)),
    (0.1, 2.5),
    (0.9, 22.5),
    (0.98, 24.875 + (0.98 - 0.958983) / (1 - 0.958983) * (26.625 - 24.875)),
    (0.01, 0.01 / 0.03 * 1.5),
])
def test_crossing(header, fraction, want):
    assert decks.crossing(header, "rise", 20, fraction) == pytest.approx(want, abs=1e-9)


def test_duration(header):
    assert decks.duration(header, "rise", 20) == 26.625
    assert decks.duration(header, "fall", 320) == 426


def test_off_grid_slew(header):
    # the edge at 25 ps is the one at 20 ps stretched by 25/20
    assert decks.crossing(header, "rise", 25, 0.5) == pytest.approx(
        1.25 * decks.crossing(header, "rise", 20, 0.5), abs=1e-9)
    with pytest.raises(HeaderError, match="outside"):
        decks.crossing(header, "rise", 400, 0.5)


def test_pwl_fall_mirrors_rise(header):
    text = decks.pwl([(100.0, "fall", 20)], 0.7, 1, header)
    values = [float(item) for item in text.strip("[] ").split()]
    pairs = list(zip(values[::2], values[1::2]))
    assert pairs[0] == (0.0, 0.7)
    assert pairs[1] == pytest.approx((100e-12, 0.7), rel=1e-9, abs=0)
    assert pairs[-1] == pytest.approx((126.625e-12, 0.0), rel=1e-9, abs=0)
    middle = pairs[1 + FRACTIONS.index(0.437223)]
    assert middle == pytest.approx((108.5e-12, 0.7 * (1 - 0.437223)), rel=1e-9, abs=0)


def test_pwl_refuses_overlap_and_no_change(header):
    with pytest.raises(decks.DeckError, match="overlaps"):
        decks.pwl([(10.0, "rise", 20), (20.0, "fall", 20)], 0.7, 0, header)
    with pytest.raises(decks.DeckError, match="unchanged"):
        decks.pwl([(10.0, "rise", 20)], 0.7, 1, header)


# ------------------------------------------------------------------------------
# The deck grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seconds, text", [
    (1.00164707143e-09, "1001.647e-12"),    # the corner that stopped DFFHQNx2's edge deck
    (0.4994e-15, "0.000e-12"), (0.5006e-15, "0.001e-12"),
    (3.5e-12, "3.500e-12"), (0.0, "0.000e-12"), (611119.0264e-12, "611119.026e-12"),
])
def test_times_on_the_grid(seconds, text):
    assert decks.time_text(seconds) == text
    assert float(text) == pytest.approx(round(seconds / 1e-15) * 1e-15, rel=1e-15, abs=1e-30)


@pytest.mark.parametrize("seconds, text", [(0.625e-12, "0.62e-12"), (60.914e-12, "60.91e-12"),
                                           (60.916e-12, "60.92e-12"), (1e-18, "0.01e-12")])
def test_largest_steps_on_their_grid(seconds, text):
    assert decks.step_text(seconds) == text


def test_negative_time_refused():
    with pytest.raises(decks.DeckError, match="negative"):
        decks.time_text(-1e-15)


def test_corners_that_meet_on_the_grid_refused():
    unit = 1e-12
    assert decks.vector([(0.0, 0.0), (1.0004, 0.7)], unit) == "[ 0.000e-12 0 1.000e-12 0.7 ]"
    with pytest.raises(decks.DeckError, match="does not follow"):
        decks.vector([(0.0, 0.0), (1.0, 0.35), (1.0004, 0.7)], unit)


def test_step_sums_land_on_a_corner(header):
    # the steps after a corner (a tenth of the largest, doubling up to it) sum to the
    # printed gap between two corners of an edge within ngspice's 100 ulps
    text = decks.pwl([(948.397071429, "rise", 40)], 0.7, 0, header)
    times = [float(item) for item in text.strip("[] ").split()[::2]]
    start, end = times[-2], times[-1]
    landed = start
    for step in (0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12, 1e-12, 1e-12):
        landed += step
    assert end - start == pytest.approx(3.5e-12, rel=1e-12, abs=0)
    assert abs(end - landed) < 100 * (math.nextafter(end, 1.0) - end)


def test_twelve_digits_left_the_corner_past_the_steps():
    # the corners of DFFHQNx2's stopped edge deck as printed before the grid
    landed = 9.98147071429e-10
    for step in (0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12, 1e-12, 1e-12):
        landed += step
    corner = 1.00164707143e-09
    assert corner - landed > 100 * (math.nextafter(corner, 1.0) - corner)
