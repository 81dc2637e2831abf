# ==============================================================================
# leakage.py      Written leakage against long settled direct runs
# ==============================================================================

import argparse
import hashlib
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from .. import __version__, header as headers, kit as kits, plan
from ..measure import MeasureError, leakage
from ..runner import RunError, Runner
from . import kitcell
from .built import add_options, finish, not_judged, open_built, parts_of

CONFIG = Path(__file__).with_name("leakage.toml")
GENERATOR = f"strobewave {__version__} (python -m strobewave.qa.leakage)"
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CheckError(Exception):
    pass


def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"configuration missing: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path.name}: {error}") from None
    for key in ("hold", "bound_pct", "bound_pw"):
        if key not in config:
            raise CheckError(f"{path.name} lacks '{key}'")
    return config


def normal(condition):
    """A when condition with its terms sorted, for matching."""
    terms = condition.replace("*", "&").replace("(", "").replace(")", "").split("&")
    return " & ".join(sorted(term.strip() for term in terms if term.strip()))


def written_leakage(text, cell_name):
    """Leakage power of each when condition of one cell, in watts."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"the written Liberty does not parse ({error})") from None
    names = [attr.name for attr in library.attributes]
    unit = str(library["leakage_power_unit"]).strip('"') if "leakage_power_unit" in names else ""
    match = re.fullmatch(r"([0-9.]*)([fpnum]?)W", unit)
    if not match:
        raise CheckError(f"the written Liberty has no readable leakage_power_unit ({unit!r})")
    scale = float(match.group(1) or 1) * PREFIX[match.group(2)]
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if len(cells) != 1:
        raise CheckError(f"the written Liberty holds {len(cells)} cells named {cell_name}")
    found = {}
    for group in cells[0].get_groups("leakage_power"):
        names = [attr.name for attr in group.attributes]
        if "when" not in names or "value" not in names:
            raise CheckError("a leakage_power group lacks its when or its value")
        found[normal(str(group["when"]).strip('"'))] = float(group["value"]) * scale
    return found


def judge(rows, config):
    """Lines naming each miss; none where the check passes."""
    misses = []
    for row in rows:
        if row["written"] is None:
            misses.append(f"{row['when']}: no leakage_power group is written")
            continue
        bound = max(config["bound_pct"] / 100 * abs(row["measured"]), config["bound_pw"] * 1e-12)
        if abs(row["written"] - row["measured"]) > bound:
            misses.append(f"{row['when']}: written {row['written'] * 1e12:.2f} pW, direct run "
                          f"{row['measured'] * 1e12:.2f} pW, beyond {bound * 1e12:.2f} pW")
    return misses


def check_cell(requested, corner, build="build", jobs=None, config_path=CONFIG, runner=None,
               out=None, parts=None):
    config = read_config(config_path)
    built = open_built(requested, corner, build, CheckError, out, parts)
    kit, header, cell, model = built.kit, built.header, built.cell, built.model
    made_by, lib_path = built.made_by, built.lib_path
    netlist, modelcard, includes = built.netlist, built.modelcard, built.includes
    written = written_leakage(lib_path.read_text(), built.kit_cell)
    if "leakage" not in built.parts:
        return {"cell": built.kit_cell, "corner": corner, "model_run": made_by, "check_run": "",
                "rows": [], "config": config, "misses": [], "parts": built.parts,
                "judged": False}

    own = runner is None
    runner = runner or Runner(build, kit.osdi, jobs=jobs, progress=True)
    try:
        measured, _ = leakage.run_states(cell, header, runner, netlist,
                                         str(modelcard), includes, leakage.states(cell),
                                         config["hold"], "leakage check")
    except (MeasureError, RunError) as error:
        raise CheckError(str(error)) from None
    finally:
        if own:
            runner.close()
    rows = []
    for entry in measured:
        rows.append({"when": entry["when"], "measured": entry["power"], "drift": entry["drift"],
                     "written": written.get(normal(entry["when"]))})
    digest = hashlib.sha256("\n".join(sorted(getattr(runner, "hashes", set()))).encode())
    return {"cell": built.kit_cell, "corner": corner, "model_run": made_by,
            "check_run": digest.hexdigest()[:12], "rows": rows, "config": config,
            "misses": judge(rows, config), "parts": built.parts, "judged": True}


def report(results, command):
    lines = [f"<!-- Generated by {GENERATOR}: {command}; do not edit -->", "# Leakage check", "",
             "Each state that the cell's function allows is clocked in, its inputs are set and "
             "held with the clock stopped, and the power that every source delivers is averaged "
             "over the last quarter of a long hold. The written leakage_power of the state must "
             "lie within 5 % or 10 pW of it, whichever is larger. The drift is the change of that "
             "power from the quarter before, a measure of how far the state has settled."]
    for result in results:
        config = result["config"]
        lines += ["", f"## {result['cell']} at {result['corner']}", ""]
        if not result["judged"]:
            lines.append(not_judged(result, "leakage"))
            continue
        lines += [f"Leakage written by characterisation run {result['model_run']}; direct runs of "
                  f"check run {result['check_run']}, each state held {config['hold']} settling "
                  f"windows. Verdict: {'PASS' if not result['misses'] else 'FAIL'}.", "",
                  "| state | written (pW) | direct run (pW) | difference (pW) | drift (pW) |",
                  "|---|---:|---:|---:|---:|"]
        for row in result["rows"]:
            written = f"{row['written'] * 1e12:.2f}" if row["written"] is not None else "missing"
            difference = (f"{(row['written'] - row['measured']) * 1e12:+.2f}"
                          if row["written"] is not None else "-")
            lines.append(f"| {row['when']} | {written} | {row['measured'] * 1e12:.2f} | "
                         f"{difference} | {row['drift'] * 1e12:+.2f} |")
        if result["misses"]:
            lines += ["", "Misses:", ""] + [f"- {miss}" for miss in result["misses"]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m strobewave.qa.leakage")
    parser.add_argument("models", nargs="+", help="CELL/CORNER, such as DFFHQNx1/tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--report", default=None)
    add_options(parser)
    args = parser.parse_args(argv)
    results = []
    try:
        parts = parts_of(args.parts, args.models)
        for pair in args.models:
            cell, _, corner = pair.partition("/")
            if not corner:
                raise CheckError(f"'{pair}' is not CELL/CORNER")
            results.append(check_cell(cell, corner, args.build, args.jobs, args.config,
                                      out=args.out, parts=parts.get(cell)))
    except (CheckError, kits.KitError, headers.HeaderError, plan.PlanError,
            kitcell.KitCellError) as error:
        print(f"leakage check: {error}", file=sys.stderr)
        print("leakage check: FAIL (could not run)")
        return 2
    misses = 0
    for result in results:
        if not result["judged"]:
            print(f"{result['cell']}/{result['corner']}: leakage is not among its parts "
                  f"({', '.join(result['parts'])})")
        for row in result["rows"]:
            written = f"{row['written'] * 1e12:.2f}" if row["written"] is not None else "missing"
            print(f"{result['cell']}/{result['corner']} {row['when']}: written {written} pW, "
                  f"direct {row['measured'] * 1e12:.2f} pW")
        for miss in result["misses"]:
            print(f"miss: {result['cell']}/{result['corner']} {miss}")
        misses += len(result["misses"])
    return finish("leakage", args.models, results, misses, args.report, report)


if __name__ == "__main__":
    sys.exit(main())
