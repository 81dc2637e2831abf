# ==============================================================================
# leakage.py      Written leakage against holds of each state
# ==============================================================================

import argparse
import hashlib
import math
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from .. import __version__, header as headers, kit as kits, plan
from ..measure import MeasureError, leakage
from ..runner import RunError, Runner
from . import kitcell
from .built import add_options, check_options, finish, not_judged, open_built, parts_of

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
    for key in ("hold_rest", "hold", "settled_pct", "settled_pw", "bound_pct", "bound_pw"):
        value = config.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CheckError(f"{path.name}: '{key}' must be a positive number, not {value!r}")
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


def within(written, measured, config):
    """The bound at a measured power, and whether the written one lies inside it."""
    bound = max(config["bound_pct"] / 100 * abs(measured), config["bound_pw"] * 1e-12)
    return bound, abs(written - measured) <= bound


def settled(late, early, config):
    """A long hold has settled where its power moved little between its last two quarters."""
    bound = config["settled_pct"] / 100 * abs(late) + config["settled_pw"] * 1e-12
    return abs(late - early) <= bound


def judge(rows, config):
    """Lines naming each miss; none where the check passes.

    Each state's written leakage is judged against the hold from its
    solution at rest, and against the hold from its clocked-in state where
    that has settled.
    """
    misses = []
    for row in rows:
        if row["written"] is None:
            misses.append(f"{row['when']}: no leakage_power group is written")
            continue
        if row["held"] is None:
            misses.append(f"{row['when']}: the hold from rest gave no value ({row['held_failed']})")
        else:
            bound, inside = within(row["written"], row["held"], config)
            if not inside:
                misses.append(f"{row['when']}: written {row['written'] * 1e12:.2f} pW, held from "
                              f"rest {row['held'] * 1e12:.2f} pW, beyond {bound * 1e12:.2f} pW")
        if row["long"] is None:
            misses.append(f"{row['when']}: the hold from the clocked-in state gave no value "
                          f"({row['long_failed']})")
        elif row["long_settled"]:
            bound, inside = within(row["written"], row["long"], config)
            if not inside:
                misses.append(f"{row['when']}: written {row['written'] * 1e12:.2f} pW, clocked "
                              f"in and held {row['long'] * 1e12:.2f} pW, beyond "
                              f"{bound * 1e12:.2f} pW")
    return misses


def held_from_rest(cell, header, runner, built, flat, entries, hold):
    """Dissipated power at the end of each state's hold from its solution at rest.

    Returns (power, reason) for each entry, power None where the run failed
    or lost the stored level.
    """
    decks = [leakage.held_deck(cell, header, built.netlist, str(built.modelcard), built.includes,
                               flat, entry["state"], entry["volts"], hold) for entry in entries]
    results = leakage.run_each(runner, decks, "leakage check, held from rest")
    found = []
    unit = header.unit_scale["time_unit"]
    for deck, entry, result in zip(decks, entries, results):
        where = f"leakage of {entry['when']}, held from rest"
        values = None if result is None else result.get(leakage.point_id(entry["state"]))
        if values is None:
            found.append((None, "the run failed"))
            continue
        try:
            leakage.close(leakage._number(values, "t_stop", where) / unit, deck.meta["stop"],
                          1e-3, f"{where}: transient end")
            volts, currents = leakage.read_solution(cell, header, entry["state"], flat, values,
                                                    where)
            leakage.check_levels(cell, header, entry["state"], volts, entry["volts"], flat, where)
        except MeasureError as error:
            found.append((None, str(error)))
            continue
        found.append((leakage.dissipated(flat, volts, currents), ""))
    return found


def clocked_in(cell, header, runner, built, flat, entries, config):
    """Dissipated power at the end of each state's long hold from its clocked-in nets.

    The hold starts from the nets at the end of the state's clock-in run with
    its inputs static. Returns (power, late, early, reason) for each entry:
    late and early are the powers from the supply currents over the last two
    quarters.
    """
    runs = leakage.held_run(cell, header, runner, built.netlist, str(built.modelcard),
                            built.includes, flat,
                            [(entry["state"], entry["start"]) for entry in entries],
                            config["hold"], "leakage check, clocked in")
    found = []
    for entry, run in zip(entries, runs):
        where = f"leakage of {entry['when']}, clocked in and held"
        if run is None:
            found.append((None, None, None, "the run failed"))
            continue
        values, volts, currents = run
        try:
            late, early = leakage.hold_powers(cell, header, entry["state"], values, where)
            leakage.check_levels(cell, header, entry["state"], volts, entry["start"], flat,
                                 where)
        except MeasureError as error:
            found.append((None, None, None, str(error)))
            continue
        found.append((leakage.dissipated(flat, volts, currents), late, early, ""))
    return found


def check_cell(requested, corner, build="build", jobs=None, config_path=CONFIG, runner=None,
               out=None, parts=None):
    config = read_config(config_path)
    built = open_built(requested, corner, build, CheckError, out, parts)
    cell, header = built.cell, built.header
    written = written_leakage(built.lib_path.read_text(), built.kit_cell)
    if "leakage" not in built.parts:
        return {"cell": built.kit_cell, "corner": corner, "model_run": built.made_by,
                "check_run": "", "rows": [], "config": config, "misses": [],
                "parts": built.parts, "judged": False}
    spreads = model_spreads(built.model)

    own = runner is None
    runner = runner or Runner(build, built.kit.osdi, jobs=jobs, progress=True)
    try:
        flat, entries = leakage.rest_states(cell, header, runner, built.netlist,
                                            str(built.modelcard), built.includes,
                                            leakage.states(cell), "leakage check")
        held = held_from_rest(cell, header, runner, built, flat, entries, config["hold_rest"])
        long = clocked_in(cell, header, runner, built, flat, entries, config)
    except (MeasureError, RunError) as error:
        raise CheckError(str(error)) from None
    finally:
        if own:
            runner.close()
    rows = []
    for entry, (power, reason), (end, late, early, why) in zip(entries, held, long):
        rows.append({"when": entry["when"], "written": written.get(normal(entry["when"])),
                     "rest": entry["power"], "supply": entry["supply_power"],
                     "closure": entry["closure"], "solved_by": entry["solved_by"],
                     "held": power, "held_failed": reason,
                     "long": end, "long_failed": why, "long_late": late,
                     "long_drift": None if late is None else late - early,
                     "long_settled": late is not None and settled(late, early, config),
                     "spread": spreads.get(normal(entry["when"]))})
    digest = hashlib.sha256("\n".join(sorted(getattr(runner, "hashes", set()))).encode())
    costs = {name: dict(entry) for name, entry in getattr(runner, "costs", {}).items()}
    return {"cell": built.kit_cell, "corner": corner, "model_run": built.made_by,
            "check_run": digest.hexdigest()[:12], "rows": rows, "config": config,
            "misses": judge(rows, config), "parts": built.parts, "judged": True,
            "costs": costs}


def model_spreads(model):
    """The spread of each state that the model file records, by its sorted when condition."""
    static = model.get("leakage")
    if not isinstance(static, dict) or not isinstance(static.get("states"), list):
        raise CheckError("the model file holds no leakage states")
    found = {}
    for entry in static["states"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("when"), str):
            raise CheckError("a leakage state of the model file has no when condition")
        if "spread_w" not in entry or "power" not in entry:
            raise CheckError(f"leakage of {entry['when']} in the model file has no spread; it "
                             "was not solved at rest")
        found[normal(entry["when"])] = {"spread_w": entry["spread_w"], "power": entry["power"],
                                        "moves": entry.get("spread", {})}
    return found


def pw(value, signed=False):
    if value is None:
        return "-"
    return f"{value * 1e12:+.2f}" if signed else f"{value * 1e12:.2f}"


def spread_text(spread, solved_by):
    if spread is None:
        return "missing"
    if solved_by == "held":
        return "not measured (held)"
    if spread["spread_w"] is None:
        return "none converged"
    share = 100 * spread["spread_w"] / abs(spread["power"]) if spread["power"] else math.inf
    failed = [key for key, move in spread["moves"].items() if "power" not in move]
    note = f" ({', '.join(failed)} / 10 failed)" if failed else ""
    return f"{spread['spread_w'] * 1e12:.3f} ({share:.3f} %){note}"


def report(results, command):
    lines = [f"<!-- Generated by {GENERATOR}: {command}; do not edit -->", "# Leakage check", "",
             "Characterisation writes the leakage of each state that the cell's function allows "
             "from its solution at rest: the state is clocked in and held 50 settling windows, "
             "every net is read, and ngspice's op solves the state on the cell with its parasitic "
             "resistors shorted, with the inputs at its levels and a nodeset on every net. Its "
             "power is what the transistors dissipate, the sum of current times voltage over "
             "every terminal, and the solution must keep every net "
             "that drives a gate on its side of half the supply. The spread is the largest move "
             "of that power when reltol, abstol and vntol are each tightened tenfold, each solve "
             "started from the first one's solution; its aim is 1 % or 1 pW.", "",
             "This check solves each state at rest again through its own netlist path, holds "
             "that solution as a transient with every net starting at it, and takes the power "
             "dissipated at the end of the hold, the second simulation. The written leakage must "
             "lie within 5 % or 10 pW of it, whichever is larger, and the hold must keep the "
             "stored level. Each state is also held as long from the nets at the end of its "
             "clock-in run, with its inputs static; its dissipated power at the end is "
             "judged in the same way where the power from the supply currents moved less than "
             "0.5 % or 0.5 pW between the last two quarters of the hold, and shown, not judged, "
             "where it did not.", "",
             "The supply column is the power from the source currents of this check's own "
             "solve at rest, and the closure column the sum of every source current, which would "
             "be zero at an exact solution: ngspice stops Newton when each node moves by less "
             "than its voltage tolerance, and the supply current takes in whatever current the "
             "solution leaves unbalanced. The solve at rest runs on the cell with its parasitic "
             "resistors shorted, where that stays within a few pA; on the full netlist it "
             "reached tens of pA (README, section 3). README section 5 compares the written "
             "figures with those of sign-off's own runs. The held from rest and clocked in "
             "columns and the judged figures are dissipated powers of the full netlist."]
    for result in results:
        config = result["config"]
        lines += ["", f"## {result['cell']} at {result['corner']}", ""]
        if not result["judged"]:
            lines.append(not_judged(result, "leakage"))
            continue
        lines += [f"Leakage written by characterisation run {result['model_run']}; runs of "
                  f"check run {result['check_run']}: each state held {config['hold_rest']} "
                  f"settling windows from rest and {config['hold']} from its clocked-in state. "
                  f"Verdict: {'PASS' if not result['misses'] else 'FAIL'}.", "",
                  "| state | written (pW) | spread of written (pW) | at rest, own path (pW) | "
                  "held from rest (pW) | difference (pW) | clocked in and held (pW) | drift (pW) "
                  "| supply (pW) | closure (pA) |",
                  "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for row in result["rows"]:
            written = pw(row["written"]) if row["written"] is not None else "missing"
            held = pw(row["held"]) if row["held"] is not None else "no value"
            difference = (pw(row["written"] - row["held"], True)
                          if row["written"] is not None and row["held"] is not None else "-")
            if row["long"] is None:
                long = "no value"
            else:
                long = pw(row["long"]) + ("" if row["long_settled"] else ", not settled")
            closure = "-" if row["closure"] is None else f"{row['closure'] * 1e12:+.2f}"
            spread = spread_text(row["spread"], row["solved_by"])
            lines.append(f"| {row['when']} | {written} | {spread} | "
                         f"{pw(row['rest'])} | {held} | {difference} | {long} | "
                         f"{pw(row['long_drift'], True)} | {pw(row['supply'])} | "
                         f"{closure} |")
        failed = [row for row in result["rows"] if row["held"] is None or row["long"] is None]
        if failed:
            lines += ["", "Runs that gave no value:", ""]
            for row in failed:
                for key in ("held_failed", "long_failed"):
                    if row[key]:
                        lines.append(f"- {row['when']}: {row[key]}")
        if result["misses"]:
            lines += ["", "Misses:", ""] + [f"- {miss}" for miss in result["misses"]]
        if result.get("costs"):
            lines += ["", "Runs of this cell's check, in ngspice seconds (a failed run's time "
                      "is not known and is counted as failed alone):", ""]
            for name, entry in sorted(result["costs"].items()):
                failed = f", {entry['failed']} failed" if entry.get("failed") else ""
                lines.append(f"- {name}: {entry['decks']} runs, {entry['seconds']:.1f} s{failed}")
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
        check_options(args, CheckError)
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
                  f"held from rest {pw(row['held'])} pW, clocked in and held {pw(row['long'])} "
                  f"pW{'' if row['long_settled'] else ' (not settled)'}")
        for miss in result["misses"]:
            print(f"miss: {result['cell']}/{result['corner']} {miss}")
        misses += len(result["misses"])
    return finish("leakage", args.models, results, misses, args.report, report)


if __name__ == "__main__":
    sys.exit(main())
