# ==============================================================================
# built.py      Model, Liberty and own netlist of a built cell
# ==============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

from .. import header as headers, kit as kits, plan
from . import kitcell


@dataclass
class Built:
    kit: kits.Kit
    header: headers.Header
    cell: plan.Cell
    kit_cell: str
    model: dict
    made_by: str
    lib_path: Path
    netlist: str
    modelcard: Path
    includes: list


def open_built(requested, corner, build, error):
    """A cell's model file and written Liberty, and the kit netlist read afresh.

    The header carries the settling windows of the model's run. Every problem
    raises `error`, the calling check's own exception.
    """
    kit = kits.open_kit()
    header = headers.read_header(kit.header(corner))
    found = kits.resolve(requested, kits.subckt_names(kit.netlist))
    cell = plan.load_cell(found.kit_cell, requested=requested)

    model_path = Path(build) / "model" / corner / f"{found.kit_cell}.json"
    if not model_path.is_file():
        raise error(f"model file missing: {model_path}")
    try:
        model = json.loads(model_path.read_text())
        made_by = model["provenance"]["run"]
        header.windows = plan.Windows.from_record(model["provenance"]["windows"])
    except (json.JSONDecodeError, KeyError, TypeError, plan.PlanError) as failure:
        raise error(f"{model_path}: not a model file ({failure})") from None
    lib_path = Path(build) / "lib" / corner / f"{found.kit_cell}.lib"
    if not lib_path.is_file():
        raise error(f"written Liberty missing: {lib_path}")

    # the kit netlist through the checks' own path, never netlist.py
    text = kitcell.cell_text(kit.netlist, found.kit_cell)
    folder = Path(build) / "qa" / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_file = folder / f"{found.kit_cell}.sp"
    netlist_file.write_text(text)
    plan.bind_ports(cell, kitcell.ports(text, found.kit_cell), found.kit_cell, found.substitution)
    modelcard = kit.model_card(corner)
    return Built(kit, header, cell, found.kit_cell, model, made_by, lib_path,
                 f"../../qa/netlist/{netlist_file.name}", modelcard,
                 [netlist_file.resolve(), modelcard, kit.osdi])


def finish(name, models, results, misses, path, report):
    """The report, if one is asked for, and the verdict line of a check."""
    if path:
        command = f"python -m strobewave.qa.{name} " + " ".join(models)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(report(results, command))
        print(f"wrote {path}")
    print(f"{name} check: {'PASS' if not misses else f'FAIL ({misses} misses)'}")
    return 0 if not misses else 1
