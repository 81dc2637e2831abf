# ==============================================================================
# test_qa_searches.py      Searches check on synthetic model files
# ==============================================================================

import copy
import json
import subprocess
import sys

import pytest

from strobewave.qa import searches

SCAN = [-250.0, -100.0, -40.0, -15.0, -5.0, 0.0, 5.0, 15.0, 40.0, 100.0, 250.0]
INDEX = [5.0, 20.0]


def record(fail, passing, extra=0):
    """A converged search record whose probes are a scan, its two ends and extra passing runs."""
    probes = [[value, value >= passing, None] for value in SCAN if not fail <= value <= passing]
    probes += [[fail, False, 0.01], [passing, True, -0.01]]
    probes += [[passing + 1.0 + number, True, -0.05] for number in range(extra)]
    return {"status": "converged", "runs": len(probes), "limit": 24, "resolution": 0.1,
            "probes": probes,
            "bracket": {"fail": fail, "fail_verdict": False, "pass": passing, "pass_verdict": True},
            "value": passing}


def table(brackets):
    searches_grid = [[record(*bracket) for bracket in row] for row in brackets]
    return {"index_1": INDEX, "index_2": INDEX,
            "values": [[entry["value"] for entry in row] for row in searches_grid],
            "searches": searches_grid, "limit": 24, "resolution": 0.1}


def build():
    return {
        "cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "generator": "strobewave test",
        "time_unit_s": 1e-12,
        "provenance": {"run": "0123456789ab", "decks_run": 0, "cache_hits": 12},
        "constraints": [{
            "pin": "D", "related": "CLK", "timing_type": "setup_rising",
            "tables": {
                "rise_constraint": table([[(2.3, 2.4), (7.95, 8.0)], [(10.0, 10.06), (1.0, 1.1)]]),
                "fall_constraint": table([[(-3.2, -3.15), (0.0, 0.05)], [(4.4, 4.48), (6.1, 6.2)]]),
            },
        }],
    }


@pytest.fixture
def model():
    return build()


@pytest.fixture
def run(tmp_path, capsys):
    """Writes models to files, runs the check and returns its exit status and printed lines."""
    def check(*models, extra=()):
        paths = []
        for number, found in enumerate(models):
            path = tmp_path / f"model{number}.json"
            path.write_text(found if isinstance(found, str) else json.dumps(found))
            paths.append(str(path))
        status = searches.main(paths + list(extra))
        return status, capsys.readouterr().out.splitlines()
    return check


def point(found, key="rise_constraint", i=0, j=0):
    return found["constraints"][0]["tables"][key]["searches"][i][j]


def set_bracket(found, fail, passing, key="rise_constraint", i=0, j=0):
    entry = record(fail, passing)
    found["constraints"][0]["tables"][key]["searches"][i][j] = entry
    found["constraints"][0]["tables"][key]["values"][i][j] = passing
    return entry


# ------------------------------------------------------------------------------
# Passing model
# ------------------------------------------------------------------------------

def test_synthetic_model_passes(run, model):
    status, lines = run(model)
    assert status == 0
    assert lines[-1] == "searches check: PASS"
    tables = [line for line in lines if "points," in line]
    assert len(tables) == 2
    assert all(line.endswith("0 failures") for line in tables)
    assert not any(line.startswith("FAIL") for line in lines)


def test_two_files(run, model):
    other = copy.deepcopy(model)
    set_bracket(other, 2.29, 2.4)
    status, lines = run(model, other)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (1 point)"
    assert any("model1.json: D setup_rising rise_constraint (5, 5)" in line for line in lines)


# ------------------------------------------------------------------------------
# Bracket width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fail, passing", [(2.3, 2.4), (1.0, 1.1), (10.4, 10.5), (-0.05, 0.05)])
def test_bracket_of_a_tenth_passes(run, model, fail, passing):
    set_bracket(model, fail, passing)
    assert run(model)[0] == 0


@pytest.mark.parametrize("fail, passing", [(2.29, 2.4), (1.0, 1.11), (-0.06, 0.05), (2.3, 2.4000011)])
def test_wider_bracket_fails(run, model, fail, passing):
    set_bracket(model, fail, passing)
    status, lines = run(model)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (1 point)"
    assert any("(5, 5): the bracket" in line and "ps wide, past 0.1 ps" in line for line in lines)


def test_inverted_bracket_fails(run, model):
    entry = point(model)
    entry["bracket"]["fail"], entry["bracket"]["pass"] = 2.4, 2.3
    entry["probes"] = [[2.3, True, None], [2.4, False, None]]
    entry["runs"] = 2
    entry["value"] = model["constraints"][0]["tables"]["rise_constraint"]["values"][0][0] = 2.3
    status, lines = run(model)
    assert status == 1
    assert any("does not lie above the failing end" in line for line in lines)


def test_coarse_resolution_fails(run, model):
    point(model)["resolution"] = 0.2
    status, lines = run(model)
    assert status == 1
    assert any("resolution of 0.2 ps is coarser than 0.1 ps" in line for line in lines)


def test_time_unit_of_a_nanosecond(run, model):
    model["time_unit_s"] = 1e-9
    for key in ("rise_constraint", "fall_constraint"):
        for i in range(2):
            for j in range(2):
                set_bracket(model, 1.0, 1.0001, key, i, j)
                point(model, key, i, j)["resolution"] = 1e-4
    assert run(model)[0] == 0
    set_bracket(model, 1.0, 1.00011)
    point(model)["resolution"] = 1e-4
    status, lines = run(model)
    assert status == 1
    assert any("0.11 ps wide" in line for line in lines)


def test_worst_bracket_and_most_runs_in_both_orders(run, model):
    for first, second in (((2.35, 2.4, 0), (7.91, 8.0, 3)), ((7.91, 8.0, 3), (2.35, 2.4, 0))):
        found = copy.deepcopy(model)
        rows = found["constraints"][0]["tables"]["rise_constraint"]
        rows["searches"][0][0], rows["searches"][1][1] = record(*first), record(*second)
        rows["values"][0][0] = rows["searches"][0][0]["value"]
        rows["values"][1][1] = rows["searches"][1][1]["value"]
        rows["searches"][0][1] = record(7.97, 8.0)
        rows["searches"][1][0] = record(10.0, 10.02)
        rows["values"][0][1], rows["values"][1][0] = 8.0, 10.02
        status, lines = run(found)
        assert status == 0
        line = next(line for line in lines if "rise_constraint:" in line)
        most = max(entry["runs"] for row in rows["searches"] for entry in row)
        assert f"worst bracket 0.0900 ps, most runs {most}," in line


# ------------------------------------------------------------------------------
# Written value and verdicts
# ------------------------------------------------------------------------------

def test_written_failing_end_fails(run, model):
    rows = model["constraints"][0]["tables"]["rise_constraint"]
    rows["values"][0][0] = point(model)["value"] = point(model)["bracket"]["fail"]
    status, lines = run(model)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (1 point)"
    assert any("(5, 5): the written value 2.3 is not the passing end 2.4" in line for line in lines)
    assert any("(5, 5): the recorded value 2.3 is not the passing end 2.4" in line for line in lines)


def test_table_value_alone_differs(run, model):
    model["constraints"][0]["tables"]["fall_constraint"]["values"][1][1] = 6.1
    status, lines = run(model)
    assert status == 1
    assert any("fall_constraint (20, 20): the written value 6.1 is not the passing end 6.2" in line
               for line in lines)


def test_record_value_alone_differs(run, model):
    point(model, i=1)["value"] = 10.0
    status, lines = run(model)
    assert status == 1
    assert any("(20, 5): the recorded value 10 is not the passing end 10.06" in line for line in lines)


@pytest.mark.parametrize("end, verdict", [("pass_verdict", False), ("fail_verdict", True)])
def test_wrong_end_verdict_fails(run, model, end, verdict):
    point(model)["bracket"][end] = verdict
    status, lines = run(model)
    assert status == 1
    assert any("the bracket's passing end is" in line for line in lines)


@pytest.mark.parametrize("end", [2.3, 2.4])
def test_end_not_simulated_fails(run, model, end):
    entry = point(model)
    entry["probes"] = [probe for probe in entry["probes"] if probe[0] != end] + [[50.0, True, None]]
    status, lines = run(model)
    assert status == 1
    assert any(f"end {end:g} is not a simulated probe" in line for line in lines)


def test_end_simulated_with_other_verdict_fails(run, model):
    entry = point(model)
    entry["probes"] = [[value, not met if value == 2.4 else met, metric]
                       for value, met, metric in entry["probes"]]
    status, lines = run(model)
    assert status == 1
    assert any("passing end 2.4 is not a simulated probe that met" in line for line in lines)


@pytest.mark.parametrize("probe", [[2.35, True, None], [-5.0, True, None], [40.0, False, None]])
def test_contradicting_probe_fails(run, model, probe):
    entry = point(model)
    entry["probes"] = [found for found in entry["probes"] if found[0] != probe[0]] + [probe]
    entry["runs"] = len(entry["probes"])
    status, lines = run(model)
    assert status == 1
    assert any(f"the probe at {probe[0]:g} contradicts the bracket" in line for line in lines)


def test_search_not_converged_fails(run, model):
    entry = point(model)
    entry["status"], entry["reason"] = "failed", "no convergence within 24 runs"
    status, lines = run(model)
    assert status == 1
    assert any("(5, 5): search failed: no convergence within 24 runs" in line for line in lines)


# ------------------------------------------------------------------------------
# Count of runs
# ------------------------------------------------------------------------------

def test_count_at_limit_passes(run, model):
    entry = set_bracket(model, 2.3, 2.4)
    entry.update(record(2.3, 2.4, extra=24 - entry["runs"]))
    assert entry["runs"] == 24
    assert run(model)[0] == 0


def test_count_past_limit_fails(run, model):
    entry = set_bracket(model, 2.3, 2.4)
    entry.update(record(2.3, 2.4, extra=25 - entry["runs"]))
    assert entry["runs"] == 25
    status, lines = run(model)
    assert status == 1
    assert any("(5, 5): 25 runs exceed the limit of 24" in line for line in lines)


def test_limit_past_the_specification_fails(run, model):
    entry = set_bracket(model, 2.3, 2.4)
    entry.update(record(2.3, 2.4, extra=25 - entry["runs"]))
    entry["limit"] = 25
    status, lines = run(model)
    assert status == 1
    assert any("the limit of 25 runs exceeds 24 a point" in line for line in lines)


@pytest.mark.parametrize("runs", [12, 14])
def test_count_unequal_to_probes_fails(run, model, runs):
    entry = point(model)
    assert entry["runs"] == 13
    entry["runs"] = runs
    status, lines = run(model)
    assert status == 1
    assert any(f"{runs} runs are counted but 13 probes are recorded" in line for line in lines)


# ------------------------------------------------------------------------------
# Cut short and unreadable
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["status", "runs", "limit", "resolution", "probes", "value", "bracket",
                                 "bracket.fail", "bracket.pass", "bracket.fail_verdict",
                                 "bracket.pass_verdict"])
def test_record_cut_short_fails(run, model, key):
    entry = point(model, "fall_constraint", 1, 0)
    if "." in key:
        entry, key = entry["bracket"], key.split(".")[1]
    del entry[key]
    status, lines = run(model)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (1 point)"
    assert any(line.startswith("FAIL ") and "model0.json: D setup_rising fall_constraint (20, 5): "
               f"cut short: no '{key}'" in line for line in lines)


@pytest.mark.parametrize("key, value", [("runs", "13"), ("runs", 13.0), ("value", None),
                                        ("probes", {}), ("resolution", float("nan"))])
def test_garbled_record_fails(run, model, key, value):
    point(model)[key] = value
    status, lines = run(model)
    assert status == 1
    assert any("(5, 5): garbled" in line for line in lines)


def test_garbled_probe_fails(run, model):
    point(model)["probes"][0] = [5.0, "yes"]
    status, lines = run(model)
    assert status == 1
    assert any("(5, 5): garbled: probe" in line for line in lines)


def test_record_not_a_mapping_fails(run, model):
    model["constraints"][0]["tables"]["rise_constraint"]["searches"][0][0] = [2.3, 2.4]
    status, lines = run(model)
    assert status == 1
    assert any("(5, 5): cut short" in line for line in lines)


def test_short_grid_fails(run, model):
    model["constraints"][0]["tables"]["rise_constraint"]["values"][1].pop()
    status, lines = run(model)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (0 points, 1 file)"
    assert any("D setup_rising rise_constraint: 'values' is not a 2 by 2 grid" in line for line in lines)


@pytest.mark.parametrize("index", [[], [5.0, "20"]])
def test_garbled_index_fails(run, model, index):
    model["constraints"][0]["tables"]["fall_constraint"]["index_2"] = index
    status, lines = run(model)
    assert status == 1
    assert any("fall_constraint: an index is empty or holds something other" in line for line in lines)


@pytest.mark.parametrize("edit", ["no constraints", "empty constraints", "no tables", "no time unit"])
def test_model_without_tables_fails(run, model, edit):
    if edit == "no constraints":
        del model["constraints"]
    elif edit == "empty constraints":
        model["constraints"] = []
    elif edit == "no tables":
        model["constraints"][0]["tables"] = {}
    else:
        del model["time_unit_s"]
    status, lines = run(model)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (0 points, 1 file)"
    assert lines[0].startswith("FAIL ") and "model0.json" in lines[0]


def test_missing_file_fails(tmp_path, capsys, model):
    status = searches.main([str(tmp_path / "absent.json")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert lines[0] == f"FAIL {tmp_path / 'absent.json'}: model file missing"
    assert lines[-1] == "searches check: FAIL (0 points, 1 file)"


@pytest.mark.parametrize("text", ["", '{"constraints": [', "[1, 2]", "\xff\xfe"])
def test_garbled_file_fails(run, text):
    status, lines = run(text)
    assert status == 2
    assert lines[0].startswith("FAIL ") and "model0.json: not" in lines[0]
    assert lines[-1].startswith("searches check: FAIL")


def test_no_file_given_fails(run):
    status, lines = run()
    assert status == 2
    assert lines[-1] == "searches check: FAIL (no model file given)"


def test_command_line(tmp_path, model):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    command = [sys.executable, "-m", "strobewave.qa.searches"]
    done = subprocess.run(command + [str(path)], capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "searches check: PASS"
    set_bracket(model, 2.29, 2.4)
    path.write_text(json.dumps(model))
    done = subprocess.run(command + [str(path)], capture_output=True, text=True, check=False)
    assert done.returncode == 1
    done = subprocess.run(command + [str(tmp_path / "absent.json")], capture_output=True, text=True,
                          check=False)
    assert done.returncode == 2


# ------------------------------------------------------------------------------
# Report and fault shift
# ------------------------------------------------------------------------------

def test_report(run, model, tmp_path):
    target = tmp_path / "reports" / "searches.md"
    status, lines = run(model, extra=["--report", str(target)])
    assert status == 0
    text = target.read_text().splitlines()
    assert text[0].startswith("<!-- Generated by strobewave ")
    assert "python -m strobewave.qa.searches" in text[0]
    assert "## 1. DFFHQNx1_ASAP7_75t_R at tt, run 0123456789ab" in text
    assert "| D setup_rising rise_constraint | 4 | 0.1000 | 13 | 0 |" in text
    assert text[-1] == "Last line of the check: searches check: PASS"


def test_fault_shift(run, model, tmp_path):
    faulty = copy.deepcopy(model)
    for constraint in faulty["constraints"]:
        for found in constraint["tables"].values():
            for i, row in enumerate(found["searches"]):
                for j, entry in enumerate(row):
                    entry["value"] = found["values"][i][j] = entry["bracket"]["fail"]
    fault_path = tmp_path / "faulty.json"
    fault_path.write_text(json.dumps(faulty))
    target = tmp_path / "searches.md"
    status, lines = run(model, extra=["--report", str(target),
                                      "--fault", "tests/faults/late-setup.patch", str(fault_path)])
    assert status == 0
    assert "fault shift D setup_rising rise_constraint: largest 0.1000 ps, median 0.0800 ps" in lines
    assert "fault shift D setup_rising fall_constraint: largest 0.1000 ps, median 0.0650 ps" in lines
    text = target.read_text()
    assert "| D setup_rising rise_constraint | 4 | 0.1000 | 0.0800 |" in text
    assert "20 times smaller than the 2 ps offset" in text
    assert "fails 8 points of the faulty model" in text


def test_fault_shift_of_another_cell_fails(run, model, tmp_path):
    faulty = copy.deepcopy(model)
    faulty["cell"] = "DFFHQNx2_ASAP7_75t_R"
    fault_path = tmp_path / "faulty.json"
    fault_path.write_text(json.dumps(faulty))
    status, lines = run(model, extra=["--fault", "tests/faults/late-setup.patch", str(fault_path)])
    assert status == 2
    assert "another cell or corner" in lines[-1]


# ------------------------------------------------------------------------------
# Pulse-width records (one axis)
# ------------------------------------------------------------------------------

def row(brackets, level):
    entries = [record(*bracket) for bracket in brackets]
    return {"level": level, "index_1": INDEX, "values": [entry["value"] for entry in entries],
            "searches": entries, "limit": 24, "resolution": 0.1}


@pytest.fixture
def widths(model):
    model["pulse_widths"] = [{
        "pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "when": "!D",
        "tables": {"rise_constraint": row([(30.0, 30.1), (35.5, 35.55)], "high"),
                   "fall_constraint": row([(20.0, 20.08), (24.9, 25.0)], "low")},
    }]
    return model


def test_pulse_widths_pass(run, widths):
    status, lines = run(widths)
    assert status == 0
    assert lines[-1] == "searches check: PASS"
    assert any(line.endswith("model0.json: CLK min_pulse_width when !D rise_constraint: 2 points, "
                             "worst bracket 0.1000 ps, most runs 13, 0 failures") for line in lines)


def test_pulse_width_not_passing_end_fails(run, widths):
    table = widths["pulse_widths"][0]["tables"]["fall_constraint"]
    table["values"][1] = table["searches"][1]["bracket"]["fail"]
    status, lines = run(widths)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (1 point)"
    assert any("CLK min_pulse_width when !D fall_constraint (20): the written value 24.9 is not "
               "the passing end 25" in line for line in lines)


@pytest.mark.parametrize("fail, passing", [(30.0, 30.11), (29.99, 30.1)])
def test_pulse_width_wide_bracket_fails(run, widths, fail, passing):
    table = widths["pulse_widths"][0]["tables"]["rise_constraint"]
    table["searches"][0] = record(fail, passing)
    table["values"][0] = passing
    status, lines = run(widths)
    assert status == 1
    assert any("rise_constraint (5): the bracket" in line and "past 0.1 ps" in line for line in lines)


def test_pulse_width_cut_short_fails(run, widths):
    del widths["pulse_widths"][0]["tables"]["rise_constraint"]["searches"][1]["bracket"]
    status, lines = run(widths)
    assert status == 1
    assert any("rise_constraint (20): cut short: no 'bracket'" in line for line in lines)


@pytest.mark.parametrize("edit", ["short values", "not a list", "no when"])
def test_pulse_widths_garbled_fail(run, widths, edit):
    if edit == "short values":
        widths["pulse_widths"][0]["tables"]["fall_constraint"]["values"].pop()
        want = "fall_constraint: 'values' does not hold 2 points"
    elif edit == "not a list":
        widths["pulse_widths"] = {"CLK": 1}
        want = "'pulse_widths' is not a list"
    else:
        del widths["pulse_widths"][0]["when"]
        want = "pulse width 0: cut short: no 'when'"
    status, lines = run(widths)
    assert status == 1
    assert lines[-1] == "searches check: FAIL (0 points, 1 file)"
    assert any(want in line for line in lines)


# ------------------------------------------------------------------------------
# Tables searched in two complements
# ------------------------------------------------------------------------------

LOW = [[(16.8, 16.9), (18.0, 18.05)], [(20.0, 20.1), (21.5, 21.6)]]
HIGH = [[(29.6, 29.7), (30.0, 30.1)], [(31.0, 31.05), (32.2, 32.3)]]


def governed(first, second):
    """SE setup rise over two complements, the larger written, in the order given."""
    entries = []
    for label, brackets in ((first, LOW if first == "D=0,SI=1" else HIGH),
                            (second, LOW if second == "D=0,SI=1" else HIGH)):
        found = table(brackets)
        entries.append({"label": label, "values": found["values"], "searches": found["searches"]})
    high = next(entry for entry in entries if entry["label"] == "D=1,SI=0")
    written = table(HIGH)
    written.update({"complements": entries, "governing": [["D=1,SI=0"] * 2] * 2,
                    "values": copy.deepcopy(high["values"]),
                    "searches": copy.deepcopy(high["searches"])})
    return written


@pytest.fixture(params=[("D=0,SI=1", "D=1,SI=0"), ("D=1,SI=0", "D=0,SI=1")])
def scan_model(request):
    found = build()
    found["constraints"][0]["pin"] = "SE"
    found["constraints"][0]["tables"]["rise_constraint"] = governed(*request.param)
    return found


def se_table(found):
    return found["constraints"][0]["tables"]["rise_constraint"]


def test_complements_pass(run, scan_model):
    status, lines = run(scan_model)
    assert status == 0, lines
    assert len([line for line in lines if "points," in line]) == 4


def test_governing_must_be_the_larger(run, scan_model):
    # the smaller complement named governing, with its own value written
    found = se_table(scan_model)
    low = next(entry for entry in found["complements"] if entry["label"] == "D=0,SI=1")
    found["governing"][1] = ["D=1,SI=0", "D=0,SI=1"]
    found["values"][1][1] = low["values"][1][1]
    found["searches"][1][1] = copy.deepcopy(low["searches"][1][1])
    status, lines = run(scan_model)
    assert status == 1
    assert any("complement D=1,SI=0 needs 32.3, more than the written 21.6" in line for line in lines)


def test_written_value_not_the_governing_end(run, scan_model):
    found = se_table(scan_model)
    found["values"][0][1] = 30.2
    found["searches"][0][1] = record(30.1, 30.2)
    status, lines = run(scan_model)
    assert status == 1
    assert any("is not the passing end 30.1 of the governing D=1,SI=0" in line for line in lines)


def test_governing_names_an_unknown_complement(run, scan_model):
    se_table(scan_model)["governing"][0][0] = "D=1,SI=1"
    status, lines = run(scan_model)
    assert status == 1
    assert any("governing complement 'D=1,SI=1' is not recorded" in line for line in lines)


def test_other_complement_just_past_the_written_value(run, scan_model):
    # the other complement's passing end 1e-6 above the written value
    found = se_table(scan_model)
    low = next(entry for entry in found["complements"] if entry["label"] == "D=0,SI=1")
    low["searches"][0][0] = record(29.6, 29.700001)
    low["values"][0][0] = 29.700001
    status, lines = run(scan_model)
    assert status == 1
    assert any("complement D=0,SI=1 needs 29.7" in line for line in lines)


def test_complement_record_failing_alone(run, scan_model):
    # a non-governing complement's own bracket too wide is a miss of that complement
    found = se_table(scan_model)
    low = next(entry for entry in found["complements"] if entry["label"] == "D=0,SI=1")
    low["searches"][1][0] = record(19.8, 20.1)
    low["values"][1][0] = 20.1
    status, lines = run(scan_model)
    assert status == 1
    assert any(line.startswith("FAIL") and "rise_constraint (D=0,SI=1) (20, 5): the bracket "
               "19.8 to 20.1 is 0.3 ps wide" in line for line in lines)


@pytest.mark.parametrize("edit", [
    lambda found: found.pop("governing"),
    lambda found: found["complements"].pop(),
    lambda found: found.__setitem__("governing", [["D=1,SI=0"]]),
])
def test_garbled_complements_fail(run, scan_model, edit):
    edit(se_table(scan_model))
    status, lines = run(scan_model)
    assert status == 1
