# ==============================================================================
# test_search.py      Pushout search on synthetic criteria
# ==============================================================================

import math

import pytest

from strobewave.measure.search import RESOLUTION, SLACK, Search

SCAN = [-250, -100, -40, -15, -5, 0, 5, 15, 40, 100, 250]


def step(flip):
    """A criterion met at and above the flip, with a smooth metric."""
    return lambda separation: (separation >= flip, math.tanh((flip - separation) / 3))


def window(low, high):
    """A criterion met only between two flips."""
    return lambda separation: (low <= separation <= high, None)


def drive(search, criterion, reverse=False):
    while search.wanted():
        wanted = search.wanted()
        for separation in (wanted[::-1] if reverse else wanted):
            passed, metric = criterion(separation)
            search.feed(separation, passed, metric)
    return search


def assert_found(search, flip):
    assert search.status == "converged", search.reason
    assert search.fail < flip <= search.passing
    assert search.passing - search.fail <= RESOLUTION + SLACK

    # the returned value meets the criterion and lies within the resolution of the flip
    assert flip <= search.result <= flip + RESOLUTION
    assert search.result == search.passing
    record = search.record()
    assert record["value"] == search.result
    assert record["bracket"]["pass_verdict"] is True
    assert record["bracket"]["fail_verdict"] is False


# ------------------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [-123.456, -3.21, 0.0, 5.0, 7.77, 249.9])
def test_from_scan(flip):
    assert_found(drive(Search(scan=SCAN), step(flip)), flip)


@pytest.mark.parametrize("flip", [12.345, 7.1, 90.0, -30.0, 10.0, 9.0, 11.0])
def test_from_warm_start(flip):
    assert_found(drive(Search(start=10.0, width=1.0), step(flip)), flip)


def test_without_metric():
    search = drive(Search(scan=SCAN), lambda separation: (separation >= 7.77, None))
    assert_found(search, 7.77)


def test_linear_metric():
    search = drive(Search(scan=SCAN), lambda separation: (separation >= 7.77, (7.77 - separation) / 10))
    assert_found(search, 7.77)


@pytest.mark.parametrize("flip", [-3.21, 33.3])
def test_feeding_order(flip):
    forward = drive(Search(scan=SCAN), step(flip))
    backward = drive(Search(scan=SCAN[::-1]), step(flip), reverse=True)
    assert (backward.fail, backward.passing, backward.count) == \
        (forward.fail, forward.passing, forward.count)


def test_resolution_edge():
    assert drive(Search(scan=[0.0, 0.1]), step(0.05)).count == 2
    wider = drive(Search(scan=[0.0, 0.1001]), step(0.05))
    assert wider.count == 3
    assert_found(wider, 0.05)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_met_over_whole_scan():
    search = drive(Search(scan=SCAN), step(-1000))
    assert search.status == "failed"
    assert "met over the whole scan" in search.reason
    assert search.result is None
    assert "value" not in search.record()


def test_missed_over_whole_scan():
    search = drive(Search(scan=SCAN), step(1000))
    assert search.status == "failed"
    assert "missed over the whole scan" in search.reason


def test_two_flips():
    search = drive(Search(scan=SCAN), window(-20, 20))
    assert search.status == "failed"
    assert "flips 2 times" in search.reason


def test_inverted_flip():
    search = drive(Search(scan=SCAN), lambda separation: (separation < 7.0, None))
    assert search.status == "failed"


def test_warm_start_inverted_flip():
    search = drive(Search(start=10.0, width=1.0), lambda separation: (separation < 10.5, None))
    assert search.status == "failed"
    assert "not monotone" in search.reason


# ------------------------------------------------------------------------------
# Run-count limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [-123.456, 7.77, 33.3])
def test_limit_from_scan(flip):
    needed = drive(Search(scan=SCAN, limit=100), step(flip)).count
    assert needed > len(SCAN)
    enough = drive(Search(scan=SCAN, limit=needed), step(flip))
    assert_found(enough, flip)
    short = drive(Search(scan=SCAN, limit=needed - 1), step(flip))
    assert short.status == "failed"
    assert short.count == needed - 1
    assert f"no convergence within {needed - 1} runs" in short.reason


@pytest.mark.parametrize("flip", [60.0, -45.0])
def test_limit_from_warm_start(flip):
    needed = drive(Search(start=10.0, width=1.0, limit=100), step(flip)).count
    assert_found(drive(Search(start=10.0, width=1.0, limit=needed), step(flip)), flip)
    short = drive(Search(start=10.0, width=1.0, limit=needed - 1), step(flip))
    assert short.status == "failed"
    assert short.count <= needed - 1


def test_limit_below_scan():
    with pytest.raises(ValueError, match="a scan of 11 separations exceeds the limit of 10 runs"):
        Search(scan=SCAN, limit=10)
    search = drive(Search(scan=SCAN, limit=11), step(7.77))
    assert search.status == "failed"
    assert search.count == 11


def test_limit_while_widening():
    search = drive(Search(start=10.0, width=1.0, limit=3), step(500.0))
    assert search.status == "failed"
    assert "no bracket within 3 runs" in search.reason
    assert search.count <= 3


# ------------------------------------------------------------------------------
# Misuse
# ------------------------------------------------------------------------------

def test_misuse():
    with pytest.raises(ValueError, match="not both"):
        Search(scan=SCAN, start=1.0)
    with pytest.raises(ValueError, match="not both"):
        Search()
    with pytest.raises(ValueError, match="two separations"):
        Search(scan=[5.0, 5.0])
    search = Search(scan=[0.0, 10.0])
    search.feed(0.0, False, 1.0)
    with pytest.raises(ValueError, match="run already"):
        search.feed(0.0, False, 1.0)
    search.feed(10.0, True, -1.0)
    search = drive(search, step(5.0))
    with pytest.raises(ValueError, match="has ended"):
        search.feed(5.05, True, -0.1)


# ------------------------------------------------------------------------------
# Convex metric
# ------------------------------------------------------------------------------

def convex(flip):
    """Small and nearly straight where met, steep where missed, as clock-to-output pushout is."""
    def criterion(separation):
        gap = flip - separation
        return separation >= flip, (0.012 * gap if gap <= 0 else 0.06 * gap + 0.004 * gap ** 2)
    return criterion


@pytest.mark.parametrize("flip", [-123.456, -3.21, 0.0, 7.77, 9.95, 33.3])
def test_convex_metric_from_scan(flip):
    # a line through both ends of the bracket stalls at the passing end here;
    # the line through two passing runs does not
    search = drive(Search(scan=SCAN), convex(flip))
    assert_found(search, flip)
    assert search.count <= 11 + 6


@pytest.mark.parametrize("flip", [12.345, 7.1, 20.0])
def test_convex_metric_from_warm_start(flip):
    search = drive(Search(start=10.0, width=1.0), convex(flip))
    assert_found(search, flip)
    assert search.count <= 9


def test_widening_follows_passing_secant():
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, True, -0.013)
    search.feed(3.44, True, -0.033)
    # zero of the line through both runs, 0.14, passed by half the resolution
    assert search.wanted() == [pytest.approx(0.14 - 0.5 * RESOLUTION)]


def test_widening_without_falling_metrics():
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, True, -0.033)
    search.feed(3.44, True, -0.013)
    # the metric does not fall with the separation, so the step is geometric
    assert search.wanted() == [pytest.approx(1.44 - 4.0)]


def test_widening_step_is_bounded():
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, True, -0.0999)
    search.feed(3.44, True, -0.1)
    # the line of a flat metric runs far off, and the geometric step holds it
    assert search.wanted() == [pytest.approx(1.44 - 4.0)]
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, True, -0.0001)
    search.feed(3.44, True, -0.01)
    # a zero closer than the resolution still moves by the resolution
    assert search.wanted() == [pytest.approx(1.44 - RESOLUTION)]


def test_widening_upward_follows_failing_secant():
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, False, 0.05)
    search.feed(3.44, False, 0.03)
    # zero of the line at 6.44, within the geometric step of 4 ps from 3.44
    assert search.wanted() == [pytest.approx(6.44 + 0.5 * RESOLUTION)]


def bracketed(low_metric, high_metric):
    """Two passing runs with the given metrics, then a failing run where the search asks."""
    search = Search(start=2.44, width=1.0)
    search.feed(1.44, True, low_metric)
    search.feed(3.44, True, high_metric)
    search.feed(search.wanted()[0], False, 0.198)
    return search


def test_passing_secant_in_bracket():
    search = bracketed(-0.013, -0.033)
    assert search._passing_secant() == pytest.approx(0.14)
    # the estimate lies within half the resolution of the failing end
    assert search.wanted() == [pytest.approx(0.14 + 0.5 * RESOLUTION)]


def test_passing_secant_needs_two_falling_metrics():
    search = bracketed(-0.033, -0.013)
    # the metric does not fall with the separation, so regula falsi places the run
    assert search._passing_secant() is None


# ------------------------------------------------------------------------------
# Closing the bracket
# ------------------------------------------------------------------------------

def test_exact_start_in_narrow_bracket():
    # a bracket of the resolution around the flip closes with its own two runs
    search = drive(Search(start=7.77, width=0.5 * RESOLUTION), convex(7.77))
    assert_found(search, 7.77)
    assert search.count == 2


@pytest.mark.parametrize("flip", [7.6, 7.7, 7.8, 7.9])
def test_bracket_within_twice_resolution(flip):
    # ends 0.2 apart after the scan, so one run closes the bracket
    search = drive(Search(scan=[7.55, 7.75, 7.95]), convex(flip))
    assert_found(search, flip)
    assert search.count == 4


@pytest.mark.parametrize("flip", [1.0, 5.0, 9.0])
def test_linear_metric_closes_in_two(flip):
    # an exact estimate closes a wide bracket with two more runs
    search = drive(Search(scan=[0.0, 10.0]),
                   lambda separation: (separation >= flip, (flip - separation) / 10))
    assert_found(search, flip)
    assert search.count <= 4
