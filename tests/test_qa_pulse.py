# ==============================================================================
# test_qa_pulse.py      Direct pulse-width check: draw, tables, verdicts
# ==============================================================================

import json
from pathlib import Path

import numpy
import pytest

from strobewave import kit as kits, liberty, plan
from strobewave.qa import pulse as check
from strobewave.qa.pulse import CheckError, Point, TableCheck

from conftest import add_part, cell_axes

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CELL = "DFFHQNx1_ASAP7_75t_R"
MODEL = {"provenance": {"run": "r", "windows": {"base": 150, "per_load": 12}},
         "conditions": {"axes": cell_axes(kits.open_kit().header("tt"))}}
WHEN = {0: "!D", 1: "D"}


def search(value):
    return {"status": "converged", "runs": 9, "limit": 24, "resolution": 0.1, "probes": [],
            "bracket": {"fail": value - 0.05, "fail_verdict": False,
                        "pass": value, "pass_verdict": True},
            "value": value}


def widths(header, rule):
    """Pulse-width records with a known width for each level, state and slew."""
    template = header.template("pulse_width")
    index = list(template.indices[0])
    records = []
    for data in (0, 1):
        tables = {}
        for group, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
            values = [rule(level, data, slew) for slew in index]
            tables[group] = {"level": level, "template": template.name, "index_1": index,
                             "values": values, "searches": [search(value) for value in values],
                             "failed": []}
        records.append({"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width",
                        "when": WHEN[data], "state": {"D": data}, "tables": tables})
    return records


def rule(level, data, slew):
    return round((30.0 if level == "high" else 20.0) + 4 * data + 0.25 * slew, 3)


def written(model, header):
    add_part(model, "pulse_width", "pulse_widths", widths(header, rule))
    return liberty.write([model], header, "strobewave_tt_test", "strobewave test")


def table(*points):
    found = TableCheck(name="CLK min_pulse_width when D rise_constraint", key="arc:x", pin="CLK",
                       level="high", state={"D": 1}, when="D", group="rise_constraint")
    for above, below in points:
        found.points.append(Point(found.name, 200.5, 35.0, 2.0, above, below))
    return found


@pytest.fixture(scope="module")
def config():
    return check.read_config()


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_two_sided_pass():
    assert check.judge([table((True, False), (True, False))]) == []


def test_lost_above_fails():
    misses = check.judge([table((False, False))])
    assert misses == ["CLK min_pulse_width when D rise_constraint at slew 200.5: level lost at "
                      "37.00 ps, 2 ps above the written 35.00 ps"]


def test_held_below_fails():
    misses = check.judge([table((True, True))])
    assert len(misses) == 1 and "level held at 33.00 ps, 2 ps below" in misses[0]


@pytest.mark.parametrize("points", [[(False, False), (True, False)], [(True, False), (False, False)],
                                    [(True, True), (True, False)], [(True, False), (True, True)]])
def test_one_miss_of_two_fails_in_either_order(points):
    assert len(check.judge([table(*points)])) == 1


def test_point_not_run_fails():
    assert check.judge([table((None, False))])[0].endswith("not run")


def test_no_point_drawn_fails():
    assert check.judge([table()]) == ["CLK min_pulse_width when D rise_constraint: no point was drawn"]


# ------------------------------------------------------------------------------
# Written tables against the description
# ------------------------------------------------------------------------------

def test_written_widths_read(model, header):
    found = check.written_widths(written(model, header), CELL)
    index = list(header.template("pulse_width").indices[0])
    assert sorted(found) == [("CLK", "CLK", "!D", "fall_constraint"),
                             ("CLK", "CLK", "!D", "rise_constraint"),
                             ("CLK", "CLK", "D", "fall_constraint"),
                             ("CLK", "CLK", "D", "rise_constraint")]
    assert found[("CLK", "CLK", "D", "rise_constraint")] == (
        index, [rule("high", 1, slew) for slew in index])
    assert found[("CLK", "CLK", "!D", "fall_constraint")] == (
        index, [rule("low", 0, slew) for slew in index])


def test_every_described_table_drawn(model, header, config):
    cell = plan.load_cell("DFFHQNx1")
    found = check.written_widths(written(model, header), CELL)
    checks = check.plan_checks(cell, header, found, {}, CELL, "tt", config)
    assert [(item.when, item.group) for item in checks] == [
        ("!D", "rise_constraint"), ("!D", "fall_constraint"),
        ("D", "rise_constraint"), ("D", "fall_constraint")]
    for item in checks:
        assert item.found and len(item.points) == config["points"]
        for point in item.points:
            want = numpy.interp(point.slew, header.template("pulse_width").indices[0],
                                [rule(item.level, item.state["D"], slew)
                                 for slew in header.template("pulse_width").indices[0]])
            assert point.written == pytest.approx(want, abs=1e-9)


def test_missing_table_is_a_miss(model, header, config):
    cell = plan.load_cell("DFFHQNx1")
    found = check.written_widths(written(model, header), CELL)
    del found[("CLK", "CLK", "D", "fall_constraint")]
    checks = check.plan_checks(cell, header, found, {}, CELL, "tt", config)
    misses = [miss for miss in check.judge(checks) if not miss.endswith("not run")]
    assert misses == ["CLK min_pulse_width when D fall_constraint: the table is missing from the "
                      "written Liberty"]
    key = f"arc:{CELL}/tt/CLK/min_pulse_width/D/fall_constraint"
    checks = check.plan_checks(cell, header, found, {key: "3.1 ps lost"}, CELL, "tt", config)
    assert [miss for miss in check.judge(checks) if not miss.endswith("not run")] == []


def test_liberty_without_pulse_widths(model, header, config):
    text = liberty.write([model], header, "strobewave_tt_test", "strobewave test")
    checks = check.plan_checks(plan.load_cell("DFFHQNx1"), header,
                               check.written_widths(text, CELL), {}, CELL, "tt", config)
    assert len(check.judge(checks)) == 4


def test_garbled_liberty_fails(model, header):
    with pytest.raises(CheckError, match="does not parse"):
        check.written_widths("library (x) { cell (", CELL)
    with pytest.raises(CheckError, match="holds 0 cells named nokit_cell"):
        check.written_widths(written(model, header), "nokit_cell")
    text = written(model, header).replace("mpw_constraint_template_7x7) {\n          index_1",
                                          "constraint_template_7x7) {\n          index_1", 1)
    with pytest.raises(CheckError, match="is not a one-axis table"):
        check.written_widths(text, CELL)


# ------------------------------------------------------------------------------
# Point draw
# ------------------------------------------------------------------------------

def test_draw_off_grid_and_last_interval(config):
    index = [5, 10, 20, 40, 80, 160, 320]
    slews = check.draw(numpy.random.default_rng(config["seed"]), index, config)
    assert len(slews) == config["points"]
    assert 160 < slews[0] < 320
    assert all(slew not in index and 5 < slew < 320 for slew in slews)
    assert check.draw(numpy.random.default_rng(config["seed"]), index, config) == slews


def test_config_errors(tmp_path):
    with pytest.raises(CheckError, match="configuration missing"):
        check.read_config(tmp_path / "none.toml")
    path = tmp_path / "short.toml"
    path.write_text("seed = 1\npoints = 3\n")
    with pytest.raises(CheckError, match="lacks 'margin_ps'"):
        check.read_config(path)


# ------------------------------------------------------------------------------
# Inputs of a whole run
# ------------------------------------------------------------------------------

class GarbledRunner:
    """Returns a transient end and nothing else for every point."""

    hashes = set()

    def run(self, decks, label=""):
        return [{point: {"t_stop": 1e-9} for point in deck.points} for deck in decks]

    def close(self):
        pass


def folder(tmp_path, model, header, lib=True):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / f"{CELL}.json").write_text(json.dumps(MODEL))
    if lib:
        (tmp_path / "lib" / "tt").mkdir(parents=True)
        (tmp_path / "lib" / "tt" / f"{CELL}.lib").write_text(written(model, header))
    return tmp_path


def test_missing_model_fails(tmp_path):
    with pytest.raises(CheckError, match=f"model file missing: {tmp_path}/model/tt/{CELL}.json"):
        check.check_cell("DFFHQNx1", "tt", tmp_path, pending=PENDING)


def test_garbled_model_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / f"{CELL}.json").write_text('{"provenance": {"run": "r"')
    with pytest.raises(CheckError, match="not a model file"):
        check.check_cell("DFFHQNx1", "tt", tmp_path, pending=PENDING)


def test_missing_liberty_fails(tmp_path, model, header):
    build = folder(tmp_path, model, header, lib=False)
    with pytest.raises(CheckError, match="written Liberty missing"):
        check.check_cell("DFFHQNx1", "tt", build, pending=PENDING)


def test_garbled_run_result_fails(tmp_path, model, header):
    build = folder(tmp_path, model, header)
    with pytest.raises(CheckError, match="no value for t_up; the run failed"):
        check.check_cell("DFFHQNx1", "tt", build, pending=PENDING, runner=GarbledRunner())


def test_command_line_could_not_run(tmp_path, capsys):
    status = check.main(["DFFHQNx1/tt", "--build", str(tmp_path), "--pending", str(PENDING)])
    out = capsys.readouterr()
    assert status == 2
    assert "model file missing" in out.err
    assert out.out.splitlines()[-1] == "pulse check: FAIL (could not run)"
