# ==============================================================================
# leakage.py      Written leakage against long settled direct runs
# ==============================================================================

import argparse
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from .. import __version__, header as headers, kit as kits, plan
from ..measure import MeasureError, leakage
from ..runner import RunError, Runner
from . import kitcell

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


def check_cell(requested, corner, build="build", jobs=None, config_path=CONFIG, runner=None):
    config = read_config(config_path)
    kit = kits.open_kit()
    header = headers.read_header(kit.header(corner))
    found = kits.resolve(requested, kits.subckt_names(kit.netlist))
    cell = plan.load_cell(requested)
    model_path = Path(build) / "model" / corner / f"{found.kit_cell}.json"
    if not model_path.is_file():
        raise CheckError(f"model file missing: {model_path}")
    try:
        model = json.loads(model_path.read_text())
        made_by = model["provenance"]["run"]
        header.windows = plan.Windows.from_record(model["provenance"]["windows"])
    except (json.JSONDecodeError, KeyError, TypeError, plan.PlanError) as error:
        raise CheckError(f"{model_path}: not a model file ({error})") from None
    lib_path = Path(build) / "lib" / corner / f"{found.kit_cell}.lib"
    if not lib_path.is_file():
        raise CheckError(f"written Liberty missing: {lib_path}")
    written = written_leakage(lib_path.read_text(), found.kit_cell)

    # the kit netlist through this check's own path
    text = kitcell.cell_text(kit.netlist, found.kit_cell)
    folder = Path(build) / "qa" / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_file = folder / f"{found.kit_cell}.sp"
    netlist_file.write_text(text)
    plan.bind_ports(cell, kitcell.ports(text, found.kit_cell), found.kit_cell, found.substitution)
    modelcard = kit.model_card(corner)
    includes = [netlist_file.resolve(), modelcard, kit.osdi]

    own = runner is None
    runner = runner or Runner(build, kit.osdi, jobs=jobs, progress=True)
    try:
        measured, _ = leakage.run_states(cell, header, runner, f"../../qa/netlist/{netlist_file.name}",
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
    return {"cell": found.kit_cell, "corner": corner, "model_run": made_by,
            "check_run": digest.hexdigest()[:12], "rows": rows, "config": config,
            "misses": judge(rows, config)}


def report(results, command):
    lines = [f"<!-- Generated by {GENERATOR}: {command}; do not edit -->", "# Leakage check", "",
             "Each state that the cell's function allows is clocked in, its inputs are set and "
             "held with the clock stopped, and the power that every source delivers is averaged "
             "over the last quarter of a long hold. The written leakage_power of the state must "
             "lie within 5 % or 10 pW of it, whichever is larger. The drift is the change of that "
             "power from the quarter before, a measure of how far the state has settled."]
    for result in results:
        config = result["config"]
        lines += ["", f"## {result['cell']} at {result['corner']}", "",
                  f"Leakage written by characterisation run {result['model_run']}; direct runs of "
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
    args = parser.parse_args(argv)
    results = []
    try:
        for pair in args.models:
            cell, _, corner = pair.partition("/")
            if not corner:
                raise CheckError(f"'{pair}' is not CELL/CORNER")
            results.append(check_cell(cell, corner, args.build, args.jobs, args.config))
    except (CheckError, kits.KitError, headers.HeaderError, plan.PlanError,
            kitcell.KitCellError) as error:
        print(f"leakage check: {error}", file=sys.stderr)
        print("leakage check: FAIL (could not run)")
        return 2
    misses = 0
    for result in results:
        for row in result["rows"]:
            written = f"{row['written'] * 1e12:.2f}" if row["written"] is not None else "missing"
            print(f"{result['cell']}/{result['corner']} {row['when']}: written {written} pW, "
                  f"direct {row['measured'] * 1e12:.2f} pW")
        for miss in result["misses"]:
            print(f"miss: {result['cell']}/{result['corner']} {miss}")
        misses += len(result["misses"])
    if args.report:
        command = "python -m strobewave.qa.leakage " + " ".join(args.models)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(results, command))
        print(f"wrote {args.report}")
    print(f"leakage check: {'PASS' if not misses else f'FAIL ({misses} misses)'}")
    return 0 if not misses else 1


if __name__ == "__main__":
    sys.exit(main())
