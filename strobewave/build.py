# ==============================================================================
# build.py      One cell at one corner, from kit to model file
# ==============================================================================

import functools
import hashlib
import time
from pathlib import Path

from . import __version__, header as headers, kit as kits, model as models, netlist, parts, plan
from .deck import ngspice_version
from .measure import capacitance, constraint, edge, leakage, pulse, window
from .measure import power, quiet
from .runner import Runner

GENERATOR = f"strobewave {__version__}"


def prepare(requested, corner, build):
    """Kit, the cell's header, cell description and prepared netlist of one cell and corner."""
    kit = kits.open_kit()
    found = kits.resolve(requested, kits.subckt_names(kit.netlist))
    header = headers.read_header(kit.header(corner), cell=found.kit_cell)
    cell = plan.load_cell(found.kit_cell, requested=requested)
    prepared = netlist.write(kit.netlist, found.kit_cell, Path(build) / "netlist")
    ports = netlist.ports(prepared.read_text(), found.kit_cell)
    plan.bind_ports(cell, ports, found.kit_cell, found.substitution)
    return kit, header, cell, prepared.resolve()


def characterise(requested, corner, build="build", jobs=None, progress=True, wanted=None):
    """Model of one cell and corner, of every part or of the wanted ones."""
    kit, header, whole, prepared = prepare(requested, corner, build)
    cell, chosen, left_out = parts.select(whole, wanted)
    modelcard = kit.model_card(corner)
    includes = [prepared, modelcard, kit.osdi]
    # decks name the netlist from their run folder (build/run/wNN), so that a
    # deck's text and hash do not depend on where the project is checked out
    netlist_path = f"../../netlist/{prepared.name}"
    stages = {}

    with Runner(build, kit.osdi, jobs=jobs, progress=progress) as runner:
        began = time.monotonic()
        # the windows come from the first arc, whether or not the arcs are built
        windows = window.calibrate(whole, header, runner, netlist_path, str(modelcard), includes)
        stages["windows"] = time.monotonic() - began

        began = time.monotonic()
        arcs = []
        for arc in cell.arcs:
            built = edge.build_decks(cell, header, arc, netlist_path, str(modelcard), includes)
            results = runner.run(built, f"{arc['related']} to {arc['pin']}")
            arcs.append(arc_record(header, arc, edge.collect(header, arc, built, results)))
        stages["edge"] = time.monotonic() - began

        began = time.monotonic()
        tables = constraint.tables_of(cell, header)
        rounds = constraint.run_tables(cell, header, tables, runner, netlist_path, str(modelcard),
                                       includes)
        constraints = constraint_records(header, tables)
        stages["constraint"] = time.monotonic() - began

        began = time.monotonic()
        widths = pulse.tables_of(cell, header)
        pulse_rounds = pulse.run_tables(cell, header, widths, runner, netlist_path, str(modelcard),
                                        includes)
        pulse_widths = pulse.records(header, widths)
        stages["pulse"] = time.monotonic() - began

        caps = {}
        if "capacitance" in chosen:
            began = time.monotonic()
            built = capacitance.build_decks(cell, header, netlist_path, str(modelcard), includes)
            caps = capacitance.collect(header, built, runner.run(built, "capacitance"))
            stages["capacitance"] = time.monotonic() - began

        static = None
        if "leakage" in chosen:
            began = time.monotonic()
            static = leakage.run(cell, header, runner, netlist_path, str(modelcard), includes)
            stages["leakage"] = time.monotonic() - began

        found = None
        if "internal_power" in chosen:
            began = time.monotonic()
            built = quiet.build_decks(cell, header, netlist_path, str(modelcard), includes)
            found = quiet.collect(cell, header, built, runner.run(built, "quiet edges"))
            stages["quiet"] = time.monotonic() - began
        costs, ran, hits, reruns = runner.costs, runner.ran, runner.hits, runner.reruns
        run = run_id(runner.hashes)

    pins = {}
    for name in cell.pins:
        pin = dict(cell.pins[name])
        if pin["direction"] == "input":
            if "capacitance" in chosen:
                if name not in caps:
                    raise models.ModelError(f"{cell.requested}: input {name} has no capacitance run")
                pin["capacitance"] = caps[name]
        elif arcs:
            pin["max_capacitance"] = edge.max_capacitance(header, arcs, name)
        pins[name] = pin

    energies = None
    if found is not None:
        energies = power.internal_power(cell, header, arcs, found,
                                        leakage=functools.partial(leakage.state_power, static))

    failed = [line for record in constraints for table in record["tables"].values()
              for line in table["failed"]]
    failed += [line for record in pulse_widths for table in record["tables"].values()
               for line in table["failed"]]
    model = {
        "format": models.FORMAT,
        "generator": GENERATOR,
        "cell": cell.kit_cell,
        "requested": cell.requested,
        "substitution": cell.substitution,
        "description": f"strobewave/cells/{cell.path.name}",
        "corner": corner,
        "conditions": {
            "vdd": header.vdd,
            "temperature": header.temperature,
            "process": header.nominal["nom_process"],
            "header": header.path.name,
            "header_sha256": kits.file_hash(header.path),
            "axes": header.axes_record(),
        },
        "area": kits.cell_area(kit.lef, cell.kit_cell),
        "time_unit_s": header.unit_scale["time_unit"],
        "ports": cell.ports,
        "pin_order": [port for port in cell.ports if port in cell.pins],
        "storage": cell.storage,
        "ff": cell.ff,
        "test_cell": plan.scan_model(cell),
        "pins": pins,
        "arcs": arcs,
        "constraints": constraints,
        "pulse_widths": pulse_widths,
        "parts": chosen,
        "described": parts.described(whole),
        "left_out": left_out,
        "failed": failed,
        "unbuilt": cell.unbuilt,
        "provenance": {
            "run": run,
            "ngspice": ngspice_version(),
            "netlist": kit.netlist.name,
            "netlist_sha256": kits.file_hash(kit.netlist),
            "modelcard": modelcard.name,
            "modelcard_sha256": kits.file_hash(modelcard),
            "osdi_sha256": kits.file_hash(kit.osdi),
            "decks": costs,
            "decks_run": ran,
            "cache_hits": hits,
            "reruns": reruns,
            "constraint_rounds": rounds,
            "pulse_rounds": pulse_rounds,
            "windows": windows.record,
            "stage_seconds": {key: round(value, 1) for key, value in stages.items()},
        },
    }
    if static is not None:
        model["leakage"] = static
    if energies is not None:
        model["internal_power"] = energies
    return model


def run_id(hashes):
    """Name of a characterisation run: the hash of every deck it used."""
    digest = hashlib.sha256("\n".join(sorted(hashes)).encode())
    return digest.hexdigest()[:12]


def arc_record(header, arc, tables):
    template = header.template("delay").name
    record = {
        "related": arc["related"],
        "pin": arc["pin"],
        "timing_type": arc["timing_type"],
        "timing_sense": arc["timing_sense"],
        "side_states": {edge: arc[edge] for edge in models.EDGES},
        "tables": {},
        "crossings": {},
        "charge": {},
    }
    for edge in models.EDGES:
        found = tables[edge]
        axes = {"template": template, "index_1": found["index_1"], "index_2": found["index_2"]}
        record["tables"][f"cell_{edge}"] = {**axes, "values": found["delay"]}
        record["tables"][f"{edge}_transition"] = {**axes, "values": found["transition"]}
        record["crossings"][edge] = {**axes, "levels": found["levels"], "times": found["crossings"]}
        record["charge"][edge] = {**axes, "values": found["charge"]}
    return record


def constraint_records(header, tables):
    template = header.template("constraint").name
    records, groups = {}, {}
    for table in tables:
        key = (table.pin, table.timing_type)
        record = records.setdefault(key, {
            "pin": table.pin, "related": table.related, "timing_type": table.timing_type,
            "tables": {}, "references": {},
        })
        prefix = "" if table.complements == 1 else f"{constraint.label(table.levels)}/"
        record["references"].update({f"{prefix}{slew:g}/{capture}": delay for (slew, capture), delay
                                     in sorted(table.references.items())})
        groups.setdefault(table.group, []).append(table)
    for (pin, timing_type, edge), found in groups.items():
        merged = constraint.governed_record(found)
        merged["template"] = template
        records[(pin, timing_type)]["tables"][f"{edge}_constraint"] = merged
    return list(records.values())
