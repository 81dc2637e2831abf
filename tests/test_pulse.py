# ==============================================================================
# test_pulse.py      Pulse-width criterion, clock waveform and search
# ==============================================================================

import pytest

from strobewave import build, plan
from strobewave.measure import MeasureError, pulse
from strobewave.measure.pulse import Probe
from strobewave.runner import RunError


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    kit, header, cell, netlist = build.prepare("DFFHQNx1", "tt", tmp_path_factory.mktemp("pulse"))
    # windows of a made-up corner, in ps
    header.windows = plan.Windows(150, 12)
    return kit, header, cell, netlist


# ------------------------------------------------------------------------------
# Synthetic output waveforms (ngspice)
# ------------------------------------------------------------------------------

# QN of a high pulse with D = 1: it starts high and must end low; times in ps
# after the pulse began, levels as shares of the supply
SHAPES = {
    "crosses and holds": ([(0, 1), (30, 1), (50, 0)], True),
    "crosses and falls back": ([(0, 1), (30, 1), (50, 0), (70, 0), (90, 1)], False),
    "crosses twice more, ends low": ([(0, 1), (30, 1), (50, 0), (60, 0), (70, 0.8),
                                      (80, 0.8), (100, 0)], False),
    "dips short of half swing": ([(0, 1), (30, 1), (40, 0.6), (60, 1)], False),
    "never moves": ([(0, 1)], False),
}


def fake_output(header, stimulus, shape):
    unit = header.unit_scale["time_unit"]
    points = [(0.0, shape[0][1])] + [(stimulus.window + time, level) for time, level in shape]
    text = " ".join(f"{time * unit:.12g} {level * header.vdd:.6g}" for time, level in points)
    return f"vfake QN 0 pwl({text})"


@pytest.mark.parametrize("name", sorted(SHAPES))
def test_synthetic_output(prepared, runner, name):
    kit, header, cell, netlist = prepared
    shape, want = SHAPES[name]
    probe = Probe("high", {"D": 1}, 20.0, 35.0)
    stimulus, times = pulse.schedule(cell, header, probe)
    modelcard = kit.model_card("tt")
    built = pulse.build_decks(cell, header, [probe], str(netlist), str(modelcard),
                              [netlist, modelcard, kit.osdi], dut=fake_output(header, stimulus, shape))
    result = runner.run(built)[0]["p0"]
    assert pulse.verdict(header, probe, stimulus, times, result) is want


# ------------------------------------------------------------------------------
# Clock waveform
# ------------------------------------------------------------------------------

def crossings(points, level):
    """Times at which a PWL list crosses a level, by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("slew, width", [(20.0, 50.0), (320.0, 40.0), (320.0, 600.0), (5.0, 0.5)])
def test_pulse_width_between_thresholds(prepared, level, slew, width):
    _, header, _, _ = prepared
    first, second = ("rise", "fall") if level == "high" else ("fall", "rise")
    began = 100.0
    first_at = began + pulse.decks.crossing(header, first, slew, 0.5)
    second_start = first_at + width - pulse.decks.crossing(header, second, slew, 0.5)
    points = pulse.pulse_points(header, level, began, second_start, slew)
    times = [time for time, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    found = crossings(points, 0.5)
    assert len(found) == 2
    assert found[1] - found[0] == pytest.approx(width, abs=1e-9)
    # a short pulse stops short of the rail, a long one reaches it
    peak = max(v for _, v in points) if level == "high" else 1 - min(v for _, v in points)
    whole = pulse.decks.duration(header, "rise", slew)
    assert (peak == pytest.approx(1.0)) == (width >= whole)


def test_schedule_levels_and_edges(prepared):
    _, header, cell, _ = prepared
    high, times = pulse.schedule(cell, header, Probe("high", {"D": 0}, 20.0, 40.0))
    assert (times["old"], times["expected"]) == (0, 1)
    assert high.initial == {"CLK": 0, "D": 1}
    assert [direction for _, direction, _ in high.edges["CLK"]] == ["rise", "fall"]
    assert [direction for _, direction, _ in high.edges["D"]] == ["fall"]

    # the clock stays high while the data moves, before a low pulse
    low, times = pulse.schedule(cell, header, Probe("low", {"D": 1}, 20.0, 40.0))
    assert (times["old"], times["expected"]) == (1, 0)
    assert [direction for _, direction, _ in low.edges["CLK"]] == ["rise"]
    assert low.edges["D"][0][0] > low.edges["CLK"][0][0]
    assert times["second_at"] - times["first_at"] == pytest.approx(40.0)


@pytest.mark.parametrize("width", [0.0, -3.0])
def test_width_not_positive_refused(prepared, width):
    _, header, cell, _ = prepared
    with pytest.raises(MeasureError, match="not positive"):
        pulse.schedule(cell, header, Probe("high", {"D": 0}, 20.0, width))


def test_when_conditions(prepared):
    cell = prepared[2]
    assert pulse.when(cell, {"D": 1}) == "D"
    assert pulse.when(cell, {"D": 0}) == "!D"


# ------------------------------------------------------------------------------
# Verdict from printed values
# ------------------------------------------------------------------------------

@pytest.fixture
def clean(prepared):
    _, header, cell, _ = prepared
    probe = Probe("low", {"D": 1}, 20.0, 30.0)
    stimulus, times = pulse.schedule(cell, header, probe)
    unit = header.unit_scale["time_unit"]
    values = {"t_stop": stimulus.stop * unit, "t_up": times["second_at"] * unit,
              "t_down": times["first_at"] * unit, "v_start": header.vdd, "n_cross": 1.0,
              "v_end": 0.02}
    return header, probe, stimulus, times, values


def test_clean_values_pass(clean):
    assert pulse.verdict(*clean) is True


@pytest.mark.parametrize("name, value, want", [
    ("n_cross", 3.0, False), ("n_cross", 0.0, True), ("v_end", 0.08, False), ("v_end", 0.06, True)])
def test_count_and_rail(clean, name, value, want):
    header, probe, stimulus, times, values = clean
    # n_cross of zero with the output at the new rail cannot happen, and is judged on the rail
    values = dict(values, **{name: value})
    assert pulse.verdict(header, probe, stimulus, times, values) is want


@pytest.mark.parametrize("name", ["t_stop", "t_up", "t_down", "v_start", "n_cross", "v_end"])
def test_missing_value_fails(clean, name):
    header, probe, stimulus, times, values = clean
    del values[name]
    with pytest.raises(MeasureError, match=f"no value for {name}"):
        pulse.verdict(header, probe, stimulus, times, values)


@pytest.mark.parametrize("name, shift, message", [
    ("t_stop", -1e-12, "transient end"), ("t_up", 0.05e-12, "clock rise threshold"),
    ("t_down", -0.05e-12, "clock fall threshold")])
def test_moved_times_fail(clean, name, shift, message):
    header, probe, stimulus, times, values = clean
    values[name] += shift
    with pytest.raises(MeasureError, match=message):
        pulse.verdict(header, probe, stimulus, times, values)


def test_garbled_values_fail(clean):
    header, probe, stimulus, times, values = clean
    with pytest.raises(MeasureError, match="not a whole number"):
        pulse.verdict(header, probe, stimulus, times, dict(values, n_cross=1.5))
    with pytest.raises(MeasureError, match="stored level 1"):
        pulse.verdict(header, probe, stimulus, times, dict(values, v_start=0.3))


# ------------------------------------------------------------------------------
# Search over the slew axis with a synthetic criterion
# ------------------------------------------------------------------------------

class Synthetic:
    """Holds the level where the width reaches a known flip for each table and slew."""

    hashes = set()

    def __init__(self, header, flips):
        self.header = header
        self.flips = flips
        self.runs = 0

    def run(self, built, label=""):
        unit = self.header.unit_scale["time_unit"]
        results = []
        for deck in built:
            printed = {}
            for (probe, stimulus, times), point in zip(deck.meta["probes"], deck.points):
                self.runs += 1
                held = probe.width >= self.flips(probe.level, probe.state["D"], probe.slew)
                rising, falling = ("first_at", "second_at") if probe.level == "high" \
                    else ("second_at", "first_at")
                end = times["expected"] if held else times["old"]
                printed[point] = {"t_stop": stimulus.stop * unit, "t_up": times[rising] * unit,
                                  "t_down": times[falling] * unit,
                                  "v_start": times["old"] * self.header.vdd,
                                  "n_cross": 1.0 if held else 0.0, "v_end": end * self.header.vdd}
            results.append(printed)
        return results


def flips(level, data, slew):
    return (30.0 if level == "high" else 20.0) + 5 * data + 0.2 * slew + 0.003 * slew ** 1.5


def test_search_finds_known_flips(prepared):
    _, header, cell, _ = prepared
    tables = pulse.tables_of(cell, header)
    assert [table.name for table in tables] == [
        "CLK min_pulse_width when !D rise_constraint", "CLK min_pulse_width when !D fall_constraint",
        "CLK min_pulse_width when D rise_constraint", "CLK min_pulse_width when D fall_constraint"]
    runner = Synthetic(header, flips)
    pulse.run_tables(cell, header, tables, runner, "n.sp", "m.pm", [])
    records = pulse.records(header, tables)
    assert [(record["when"], record["state"]) for record in records] == [("!D", {"D": 0}),
                                                                         ("D", {"D": 1})]
    for record in records:
        for group, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
            table = record["tables"][group]
            assert table["level"] == level and table["failed"] == []
            for slew, value, search in zip(table["index_1"], table["values"], table["searches"]):
                flip = flips(level, record["state"]["D"], slew)
                assert flip <= value <= flip + 0.1
                assert value == search["bracket"]["pass"] and search["runs"] <= 24
    # warm starts keep the mean count of runs low
    assert runner.runs / 28 < 12


def test_failed_first_point_leaves_the_row_unsearched(prepared):
    _, header, cell, _ = prepared
    tables = pulse.tables_of(cell, header)[:1]
    # held at every scanned width, so the scan finds no flip
    pulse.run_tables(cell, header, tables, Synthetic(header, lambda *_: 0.5), "n.sp", "m.pm", [])
    table = pulse.records(header, tables)[0]["tables"]["rise_constraint"]
    assert table["values"] == [None] * 7
    assert len(table["failed"]) == 7
    assert "met over the whole scan" in table["failed"][0]
    assert "never searched" in table["failed"][1]


# ------------------------------------------------------------------------------
# A deck that ngspice aborts
# ------------------------------------------------------------------------------

class Aborting(Synthetic):
    """Aborts every deck that holds a probe of 40 ps, as the runner reports a stopped deck."""

    def run(self, built, label=""):
        results = super().run(built, label)
        if any(probe.width == 40.0 for deck in built for probe, _, _ in deck.meta["probes"]):
            raise RunError("1 of 2 decks failed; first:\nTimestep too small")
        return results


def test_aborted_deck_stands(prepared):
    # the deck grid cures the stop at a PWL corner, so no probe is run again
    kit, header, cell, netlist = prepared
    probes = [Probe("high", {"D": 0}, 20.0, width) for width in (30.0, 40.0, 50.0, 60.0)]
    with pytest.raises(RunError, match="Timestep too small"):
        pulse.run_probes(cell, header, probes, Aborting(header, lambda *_: 45.0),
                         str(netlist), "m.pm", [netlist], "x")


@pytest.mark.parametrize("offset", [0.0003, -0.0003, 0.0])
def test_corners_within_the_deck_grid_merge(prepared, offset):
    # the second edge starts so that one of its corners falls within a fraction
    # of a femtosecond of a corner of the first
    _, header, _, _ = prepared
    times, _ = header.waveform("rise").edge(320.0)
    began = 100.0
    second_start = began + times[5] - times[2] + offset
    points = pulse.pulse_points(header, "high", began, second_start, 320.0)
    ticks = [pulse.decks.ticks(time * 1e-12) for time, _ in points]
    assert all(b > a for a, b in zip(ticks, ticks[1:]))
    assert pulse.decks.vector([(time, level) for time, level in points], 1e-12)
    assert len(crossings(points, 0.5)) == 2
