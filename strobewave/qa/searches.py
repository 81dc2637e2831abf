# ==============================================================================
# searches.py      Check of the pushout search records
# ==============================================================================

import argparse
import json
import math
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import __version__, plan
from .built import add_described

RESOLUTION_PS = 0.1     # widest converged bracket
LIMIT = 24              # runs a point
SLACK = 1e-9            # float tolerance on a bracket width, in time_unit
DIRECT_PS = 2.0         # offset of the direct constraint check

GENERATOR = f"strobewave {__version__}"


class Unreadable(Exception):
    pass


class CutShort(Exception):
    pass


@dataclass
class TableResult:
    name: str
    points: int = 0
    widest: float = None        # ps
    most: int = None
    failures: list = field(default_factory=list)     # (point, message)

    @property
    def failed_points(self):
        return len({point for point, _ in self.failures})


@dataclass
class ModelResult:
    path: str
    model: dict = None
    tables: list = field(default_factory=list)
    problems: list = field(default_factory=list)     # file and table level
    unreadable: bool = False

    @property
    def failed_points(self):
        return sum(table.failed_points for table in self.tables)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable("model file missing")
    try:
        model = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"not JSON ({error})") from None
    if not isinstance(model, dict):
        raise Unreadable("not a model file (no JSON object at the top)")
    return model


def need(mapping, key, kind=None):
    if not isinstance(mapping, dict):
        raise CutShort(f"cut short: a record was wanted where '{key}' lies, found {mapping!r:.40}")
    if key not in mapping:
        raise CutShort(f"cut short: no '{key}'")
    value = mapping[key]
    if kind == "number" and not real(value):
        raise CutShort(f"garbled: '{key}' is {value!r:.40}, not a finite number")
    if kind == "count" and not (isinstance(value, int) and not isinstance(value, bool)):
        raise CutShort(f"garbled: '{key}' is {value!r:.40}, not a count")
    if kind == "verdict" and not isinstance(value, bool):
        raise CutShort(f"garbled: '{key}' is {value!r:.40}, not a verdict")
    if kind == "list" and not isinstance(value, list):
        raise CutShort(f"garbled: '{key}' is not a list")
    return value


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

def check_point(record, written, bound, scale):
    """Problems of one search record, with its bracket width in ps and its runs."""
    status = need(record, "status")
    if status != "converged":
        return [f"search {status}: {record.get('reason', 'no reason recorded')}"], None, None

    runs = need(record, "runs", "count")
    limit = need(record, "limit", "count")
    resolution = need(record, "resolution", "number")
    probes = need(record, "probes", "list")
    value = need(record, "value", "number")
    bracket = need(record, "bracket")
    fail = need(bracket, "fail", "number")
    passing = need(bracket, "pass", "number")
    fail_verdict = need(bracket, "fail_verdict", "verdict")
    pass_verdict = need(bracket, "pass_verdict", "verdict")
    if not real(written):
        raise CutShort(f"garbled: the written value is {written!r:.40}, not a finite number")

    verdicts = {}
    for probe in probes:
        if not (isinstance(probe, list) and len(probe) == 3 and real(probe[0])
                and isinstance(probe[1], bool)):
            raise CutShort(f"garbled: probe {probe!r:.60} is not [separation, verdict, metric]")
        if probe[0] in verdicts:
            raise CutShort(f"garbled: separation {probe[0]:g} is recorded twice")
        verdicts[probe[0]] = probe[1]

    problems = []
    width = passing - fail
    if not pass_verdict or fail_verdict:
        problems.append(f"the bracket's passing end is {verdict_word(pass_verdict)} and its "
                        f"failing end is {verdict_word(fail_verdict)}")
    if verdicts.get(passing) is not True:
        problems.append(f"the passing end {passing:g} is not a simulated probe that met the criterion")
    if verdicts.get(fail) is not False:
        problems.append(f"the failing end {fail:g} is not a simulated probe that missed the criterion")
    if width <= 0:
        problems.append(f"the passing end {passing:g} does not lie above the failing end {fail:g}")
    elif width > min(resolution, bound) + SLACK:
        problems.append(f"the bracket {fail:g} to {passing:g} is {width * scale:.4g} ps wide, "
                        f"past {min(resolution, bound) * scale:.4g} ps")
    if resolution > bound + SLACK:
        problems.append(f"the record's resolution of {resolution * scale:.4g} ps is coarser "
                        f"than {RESOLUTION_PS:g} ps")
    inside = sorted(separation for separation, met in verdicts.items()
                    if (met and separation < passing) or (not met and separation > fail))
    if inside and width > 0:
        problems.append(f"the probe at {inside[0]:g} contradicts the bracket {fail:g} to {passing:g}")
    if written != passing:
        problems.append(f"the written value {written:g} is not the passing end {passing:g}")
    if value != passing:
        problems.append(f"the recorded value {value:g} is not the passing end {passing:g}")
    if runs != len(probes):
        problems.append(f"{runs} runs are counted but {len(probes)} probes are recorded")
    if runs > limit:
        problems.append(f"{runs} runs exceed the limit of {limit}")
    if limit > LIMIT:
        problems.append(f"the limit of {limit} runs exceeds {LIMIT} a point")
    return problems, width * scale, runs


def verdict_word(verdict):
    return "met" if verdict else "missed"


# ------------------------------------------------------------------------------
# Tables and models
# ------------------------------------------------------------------------------

def check_table(table, name, bound, scale):
    if "index_2" not in table:
        return check_row(table, name, bound, scale)
    result = TableResult(name)
    index_1 = need(table, "index_1", "list")
    index_2 = need(table, "index_2", "list")
    values = need(table, "values", "list")
    searches = need(table, "searches", "list")
    if not index_1 or not index_2 or not all(real(value) for value in index_1 + index_2):
        raise CutShort("an index is empty or holds something other than numbers")
    for grid, what in ((values, "values"), (searches, "searches")):
        if len(grid) != len(index_1) or any(
                not isinstance(row, list) or len(row) != len(index_2) for row in grid):
            raise CutShort(f"'{what}' is not a {len(index_1)} by {len(index_2)} grid")

    for i, first in enumerate(index_1):
        for j, second in enumerate(index_2):
            point = f"({first:g}, {second:g})"
            result.points += 1
            try:
                problems, width, runs = check_point(searches[i][j], values[i][j], bound, scale)
            except CutShort as error:
                problems, width, runs = [str(error)], None, None
            result.failures += [(point, problem) for problem in problems]
            if width is not None:
                result.widest = width if result.widest is None else max(result.widest, width)
            if runs is not None:
                result.most = runs if result.most is None else max(result.most, runs)
    return result


def check_row(table, name, bound, scale):
    """A table of one axis, such as a pulse width over the clock's transition."""
    result = TableResult(name)
    index_1 = need(table, "index_1", "list")
    values = need(table, "values", "list")
    searches = need(table, "searches", "list")
    if not index_1 or not all(real(value) for value in index_1):
        raise CutShort("an index is empty or holds something other than numbers")
    for row, what in ((values, "values"), (searches, "searches")):
        if len(row) != len(index_1):
            raise CutShort(f"'{what}' does not hold {len(index_1)} points")

    for i, first in enumerate(index_1):
        point = f"({first:g})"
        result.points += 1
        try:
            problems, width, runs = check_point(searches[i], values[i], bound, scale)
        except CutShort as error:
            problems, width, runs = [str(error)], None, None
        result.failures += [(point, problem) for problem in problems]
        if width is not None:
            result.widest = width if result.widest is None else max(result.widest, width)
        if runs is not None:
            result.most = runs if result.most is None else max(result.most, runs)
    return result


def check_pulse_widths(model, result, bound, scale):
    """Pulse-width records, where the model holds them."""
    if "pulse_widths" not in model:
        return
    records = model["pulse_widths"]
    if not isinstance(records, list):
        result.problems.append("garbled: 'pulse_widths' is not a list")
        return
    for number, record in enumerate(records):
        try:
            tables = need(record, "tables")
            name = f"{need(record, 'pin')} {need(record, 'timing_type')} when {need(record, 'when')}"
            if not isinstance(tables, dict) or not tables:
                raise CutShort("no tables")
        except CutShort as error:
            result.problems.append(f"pulse width {number}: {error}")
            continue
        for key, table in sorted(tables.items()):
            try:
                result.tables.append(check_table(table, f"{name} {key}", bound, scale))
            except CutShort as error:
                result.problems.append(f"{name} {key}: {error}")


def check_model(path):
    result = ModelResult(str(path))
    try:
        model = read(path)
    except Unreadable as error:
        result.unreadable = True
        result.problems.append(str(error))
        return result
    result.model = model

    try:
        scale = need(model, "time_unit_s", "number") / 1e-12
        constraints = need(model, "constraints", "list")
        if scale <= 0:
            raise CutShort("garbled: time_unit_s is not positive")
    except CutShort as error:
        result.problems.append(str(error))
        return result
    if not constraints:
        result.problems.append("no constraint tables")
        return result

    bound = RESOLUTION_PS / scale
    for number, constraint in enumerate(constraints):
        try:
            tables = need(constraint, "tables")
            name = f"{need(constraint, 'pin')} {need(constraint, 'timing_type')}"
            if not isinstance(tables, dict) or not tables:
                raise CutShort("no tables")
        except CutShort as error:
            result.problems.append(f"constraint {number}: {error}")
            continue
        for key, table in sorted(tables.items()):
            try:
                found = check_table(table, f"{name} {key}", bound, scale)
                result.tables.append(found)
                if isinstance(table, dict) and "complements" in table:
                    result.tables += check_complements(table, found, bound, scale)
            except CutShort as error:
                result.problems.append(f"{name} {key}: {error}")
    check_pulse_widths(model, result, bound, scale)
    return result


def check_complements(table, found, bound, scale):
    """Each complement's own records, and the written value against the governing one.

    The written value must be the governing complement's passing end, and no
    other complement may need more: its passing end lies at or below it.
    """
    complements = need(table, "complements", "list")
    governing = need(table, "governing", "list")
    values = need(table, "values", "list")
    searches = need(table, "searches", "list")
    index_1, index_2 = need(table, "index_1", "list"), need(table, "index_2", "list")
    if len(complements) < 2:
        raise CutShort(f"{len(complements)} complement recorded, two or more wanted")
    results, by_label = [], {}
    for entry in complements:
        label = need(entry, "label")
        if label in by_label:
            raise CutShort(f"garbled: complement {label} is recorded twice")
        by_label[label] = entry
        axes = {"index_1": index_1, "index_2": index_2}
        results.append(check_table(entry | axes, f"{found.name} ({label})", bound, scale))
    if len(governing) != len(index_1) or any(
            not isinstance(row, list) or len(row) != len(index_2) for row in governing):
        raise CutShort(f"'governing' is not a {len(index_1)} by {len(index_2)} grid")

    for i, first in enumerate(index_1):
        for j, second in enumerate(index_2):
            point = f"({first:g}, {second:g})"
            label = governing[i][j]
            if label not in by_label:
                found.failures.append((point, f"the governing complement {label!r} is not recorded"))
                continue
            try:
                ends = {name: need(need(entry["searches"][i][j], "bracket"), "pass", "number")
                        for name, entry in by_label.items()}
            except (CutShort, IndexError, TypeError) as error:
                found.failures.append((point, f"a complement's record is unreadable ({error})"))
                continue
            written = values[i][j]
            if written != ends[label]:
                found.failures.append((point, f"the written value {written!r} is not the passing "
                                              f"end {ends[label]:g} of the governing {label}"))
            if searches[i][j] != by_label[label]["searches"][i][j]:
                found.failures.append((point, f"the table's record is not that of the "
                                              f"governing {label}"))
            for name, end in sorted(ends.items()):
                if real(written) and end > written:
                    found.failures.append((point, f"complement {name} needs {end:g}, more than "
                                                  f"the written {written:g}"))
    return results


# ------------------------------------------------------------------------------
# Fault shift
# ------------------------------------------------------------------------------

def shifts(clean, faulty, scale):
    """Absolute moves of the written values, in ps, for each table of the clean model."""
    found = {}
    for constraint in clean["constraints"]:
        name = f"{constraint['pin']} {constraint['timing_type']}"
        other = [entry for entry in faulty.get("constraints", [])
                 if entry.get("pin") == constraint["pin"]
                 and entry.get("timing_type") == constraint["timing_type"]]
        if len(other) != 1:
            raise CutShort(f"{name}: the faulty model has {len(other)} such constraints")
        for key, table in sorted(constraint["tables"].items()):
            if key not in other[0].get("tables", {}):
                raise CutShort(f"{name} {key}: not in the faulty model")
            moved = other[0]["tables"][key]
            if (moved.get("index_1"), moved.get("index_2")) != (table["index_1"], table["index_2"]):
                raise CutShort(f"{name} {key}: the faulty model has another grid")
            found[f"{name} {key}"] = [abs(b - a) * scale
                                      for row, faulty_row in zip(table["values"], moved["values"])
                                      for a, b in zip(row, faulty_row)]
    return found


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def table_line(table):
    widest = "none" if table.widest is None else f"{table.widest:.4f} ps"
    most = "none" if table.most is None else str(table.most)
    return (f"{table.name}: {table.points} points, worst bracket {widest}, "
            f"most runs {most}, {plural(table.failed_points, 'failure')}")


def summary(results):
    points = sum(result.failed_points for result in results)
    files = sum(1 for result in results if result.problems)
    if not results:
        return "searches check: FAIL (no model file given)"
    if not points and not files:
        return "searches check: PASS"
    if files:
        return f"searches check: FAIL ({plural(points, 'point')}, {plural(files, 'file')})"
    return f"searches check: FAIL ({plural(points, 'point')})"


def print_results(results):
    for result in results:
        for problem in result.problems:
            print(f"FAIL {result.path}: {problem}")
        for table in result.tables:
            print(f"{result.path}: {table_line(table)}")
            for point, problem in table.failures:
                print(f"FAIL {result.path}: {table.name} {point}: {problem}")
    print(summary(results))


def report(results, command, fault=None):
    lines = [
        f"<!-- Generated by {GENERATOR} ({command}); do not edit -->",
        "# Searches check",
        "",
        "Every pushout search of a model file, and every minimum pulse-width search, is recorded "
        "next to the values of its table, with "
        "its final bracket, the verdict of each end, every simulated probe and its count of runs. "
        f"At each point the check requires a bracket of at most {RESOLUTION_PS:g} ps whose passing "
        "end met the criterion and whose failing end missed it, both ends among the simulated "
        "probes, the passing end as the written value, and a count of runs equal to the probes "
        f"and within the limit of {LIMIT} a point.",
        "",
    ]
    section = 0
    for result in results:
        section += 1
        model = result.model or {}
        provenance = model.get("provenance", {})
        title = (f"{model['cell']} at {model['corner']}, run {provenance.get('run', 'unnamed')}"
                 if "cell" in model and "corner" in model else result.path)
        lines += [f"## {section}. {title}", ""]
        if model:
            lines += [f"The model file {result.path} was written by "
                      f"{model.get('generator', 'an unnamed generator')} from characterisation run "
                      f"{provenance.get('run', 'unnamed')}. Its build ran "
                      f"{provenance.get('decks_run', 'an unrecorded count of')} ngspice sessions and "
                      f"read {provenance.get('cache_hits', 'an unrecorded count')} from the cache.", ""]
        for problem in result.problems:
            lines += [f"The file fails: {problem}.", ""]
        if result.tables:
            lines += ["The tables gave the figures below.", "",
                      "| table | points | worst bracket (ps) | most runs | failed points |",
                      "|---|---:|---:|---:|---:|"]
            for table in result.tables:
                widest = "" if table.widest is None else f"{table.widest:.4f}"
                most = "" if table.most is None else table.most
                lines.append(f"| {table.name} | {table.points} | {widest} | {most} | "
                             f"{table.failed_points} |")
            lines.append("")
        verdict = "PASS" if not result.problems and not result.failed_points else "FAIL"
        lines += [f"Verdict: {verdict}.", ""]

    if fault:
        section += 1
        lines += fault_section(section, *fault)
    lines += [f"Last line of the check: {summary(results)}", ""]
    return "\n".join(lines)


def fault_section(section, patch, result, moved, clean_run):
    model = result.model
    provenance = model.get("provenance", {})
    every = [shift for values in moved.values() for shift in values]
    same = "the same decks as" if provenance.get("run") == clean_run else "other decks than"
    lines = [
        f"## {section}. Shift of the planted fault",
        "",
        f"The model file {result.path} was built with {patch} applied to a copy of the project. "
        f"It comes from run {provenance.get('run', 'unnamed')}, {same} the clean model, with "
        f"{provenance.get('decks_run', 'an unrecorded count of')} ngspice sessions run and "
        f"{provenance.get('cache_hits', 'an unrecorded count')} taken from the cache. "
        "Its written values are compared below with those of the clean model, table by table.",
        "",
        "| table | points | largest shift (ps) | median shift (ps) |",
        "|---|---:|---:|---:|",
    ]
    for name, values in moved.items():
        lines.append(f"| {name} | {len(values)} | {max(values):.4f} | {statistics.median(values):.4f} |")
    largest = max(every)
    if largest == 0:
        moved_text = "The fault moves no written value. "
    else:
        moved_text = (
            f"No written value moves by more than {largest:.4f} ps, which is within the "
            f"{RESOLUTION_PS:g} ps bracket and {DIRECT_PS / largest:.0f} times smaller than the "
            f"{DIRECT_PS:g} ps offset of the direct constraint check. The direct check therefore "
            "cannot see the fault, and it is caught by the searches check and by the unit test of "
            "the search on a synthetic criterion. ")
    lines += ["", moved_text + f"The searches check fails {plural(result.failed_points, 'point')} "
              f"of the faulty model, and its last line is `{summary([result])}`.", ""]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strobewave.qa.searches",
                                     description="check the search records of model files")
    parser.add_argument("models", nargs="*", help="model files (build/model/CORNER/CELL.json)")
    parser.add_argument("--report", help="Markdown report to write")
    parser.add_argument("--fault", nargs=2, metavar=("PATCH", "MODEL"),
                        help="a model built with a planted fault, compared with the checked one")
    parser.add_argument("--described", action="store_true",
                        help="every table of each model's description must be in the model")
    parser.add_argument("--parts", action="append", default=[], metavar="CELL=PARTS",
                        help="with --described, only these parts of a cell (default every part)")
    args = parser.parse_args(argv)

    results = [check_model(path) for path in args.models]
    try:
        add_described(results, args.parts, args.described)
    except plan.PlanError as error:
        print(f"FAIL: the described tables cannot be listed ({error})")
        return 2
    print_results(results)

    fault = None
    if args.fault:
        patch, path = args.fault
        faulty = check_model(path)
        if faulty.unreadable or len(results) != 1 or results[0].model is None:
            print(f"FAIL {path}: the faulty model is compared with exactly one readable model")
            return 2
        clean = results[0]
        try:
            if (faulty.model.get("cell"), faulty.model.get("corner")) != \
                    (clean.model.get("cell"), clean.model.get("corner")):
                raise CutShort("another cell or corner than the checked model")
            moved = shifts(clean.model, faulty.model, clean.model["time_unit_s"] / 1e-12)
        except (CutShort, KeyError, TypeError) as error:
            print(f"FAIL {path}: no shift measured: {error}")
            return 2
        for name, values in moved.items():
            print(f"fault shift {name}: largest {max(values):.4f} ps, "
                  f"median {statistics.median(values):.4f} ps")
        fault = (patch, faulty, moved, clean.model.get("provenance", {}).get("run"))

    if args.report:
        command = "python -m strobewave.qa.searches " + shlex.join(argv if argv is not None else sys.argv[1:])
        target = Path(args.report)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(report(results, command, fault))
        print(f"wrote {target}")

    if not results or any(result.unreadable for result in results):
        return 2
    return 0 if summary(results).endswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main())
