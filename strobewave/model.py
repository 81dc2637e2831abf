# ==============================================================================
# model.py      Model file of one cell at one corner
# ==============================================================================

import json
import math
from pathlib import Path

FORMAT = 1
EDGES = ("rise", "fall")


class ModelError(Exception):
    pass


def write(model, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(model, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file missing: {path}")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a model file ({error})") from None
    check(model, path.name)
    return model


def _grid(table, where, rows, columns):
    values = table.get("values")
    if not isinstance(values, list) or len(values) != rows:
        raise ModelError(f"{where}: {rows} rows wanted")
    for row in values:
        if not isinstance(row, list) or len(row) != columns:
            raise ModelError(f"{where}: {columns} columns wanted in every row")
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{where}: value {value!r} is not a finite number")


def check(model, where="model"):
    """A model the writers may use: every table whole, every search converged."""
    for key in ("format", "cell", "corner", "conditions", "pins", "arcs", "constraints"):
        if key not in model:
            raise ModelError(f"{where} lacks '{key}'")
    if model["format"] != FORMAT:
        raise ModelError(f"{where}: format {model['format']} is not {FORMAT}")
    if not model["arcs"]:
        raise ModelError(f"{where} has no timing arc")
    for arc in model["arcs"]:
        name = f"{where}: arc {arc.get('related')} to {arc.get('pin')}"
        for edge in EDGES:
            for table in (f"cell_{edge}", f"{edge}_transition"):
                if table not in arc.get("tables", {}):
                    raise ModelError(f"{name} lacks {table}")
                found = arc["tables"][table]
                _grid(found, f"{name} {table}", len(found["index_1"]), len(found["index_2"]))
    for constraint in model["constraints"]:
        name = f"{where}: {constraint.get('pin')} {constraint.get('timing_type')}"
        for edge in EDGES:
            key = f"{edge}_constraint"
            if key not in constraint.get("tables", {}):
                raise ModelError(f"{name} lacks {key}")
            table = constraint["tables"][key]
            for i, row in enumerate(table["searches"]):
                for j, search in enumerate(row):
                    point = f"{name} {key} ({table['index_1'][i]:g}, {table['index_2'][j]:g})"
                    if search.get("status") != "converged":
                        raise ModelError(f"{point}: search {search.get('status')}: "
                                         f"{search.get('reason', 'no reason recorded')}")
                    if not search.get("runs", 0) <= search.get("limit", -1):
                        raise ModelError(f"{point}: {search.get('runs')} runs exceed the limit "
                                         f"of {search.get('limit')}")
                    bracket = search.get("bracket", {})
                    if not (bracket.get("pass_verdict") is True and bracket.get("fail_verdict") is False):
                        raise ModelError(f"{point}: the bracket lacks a passing and a failing end")
                    if table["values"][i][j] != bracket["pass"]:
                        raise ModelError(f"{point}: the written value is not the passing end")
            _grid(table, f"{name} {key}", len(table["index_1"]), len(table["index_2"]))
    static = model.get("leakage")
    if not isinstance(static, dict) or not static.get("states"):
        raise ModelError(f"{where} has no leakage states")
    for entry in static["states"]:
        power = entry.get("power")
        if isinstance(power, bool) or not isinstance(power, (int, float)) or not math.isfinite(power):
            raise ModelError(f"{where}: leakage of {entry.get('when', '?')} is {power!r}")
        if not entry.get("when"):
            raise ModelError(f"{where}: a leakage state has no when condition")
    for name, pin in model["pins"].items():
        if pin.get("direction") == "input" and "capacitance" not in pin:
            raise ModelError(f"{where}: input {name} has no capacitance")
    if "internal_power" in model:
        check_internal_power(model["internal_power"], where)
    check_pulse_widths(model, where)
    check_test_cell(model, where)
    return model


def check_test_cell(model, where="model"):
    """A test_cell with every pin of the cell, one scan input, one scan enable and an ff."""
    test = model.get("test_cell")
    if test is None:
        return
    name = f"{where}: test_cell"
    if not isinstance(test, dict) or not isinstance(test.get("pins"), dict):
        raise ModelError(f"{name} holds no pins")
    if sorted(test["pins"]) != sorted(model["pins"]):
        raise ModelError(f"{name} pins {sorted(test['pins'])} differ from the cell's "
                         f"{sorted(model['pins'])}")
    for kind in ("test_scan_in", "test_scan_enable"):
        found = [pin for pin, entry in test["pins"].items() if entry.get("signal_type") == kind]
        if len(found) != 1:
            raise ModelError(f"{name} has {len(found)} pins of signal_type {kind}, not one")
    ff = test.get("ff", {})
    missing = [key for key in ("state", "clocked_on", "next_state") if not ff.get(key)]
    if missing:
        raise ModelError(f"{name} ff lacks {', '.join(missing)}")


def _energies(values, where, count):
    if not isinstance(values, list) or len(values) != count:
        raise ModelError(f"{where}: {count} energies wanted")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: energy {value!r} is not a finite number")


def check_internal_power(section, where="model"):
    """Energies of every arc edge and every pin group whole and finite."""
    for arc in section.get("arcs", []):
        name = f"{where}: internal power of {arc.get('related')} to {arc.get('pin')}"
        for edge in EDGES:
            if edge not in arc.get("energy", {}):
                raise ModelError(f"{name} lacks its {edge} energies")
            _grid({"values": arc["energy"][edge]}, f"{name} {edge}", len(arc["index_1"]),
                  len(arc["index_2"]))
    for group in section.get("pins", []):
        name = f"{where}: internal power of {group.get('pin')} when {group.get('when')}"
        if group.get("rise") is None and group.get("fall") is None:
            raise ModelError(f"{name} has neither a rise nor a fall")
        for edge in EDGES:
            if group.get(edge) is not None:
                _energies(group[edge], f"{name} {edge}", len(group["index_1"]))
    return section


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

# Liberty's rise_constraint holds the high pulse and fall_constraint the low one
PULSE_GROUPS = {"rise_constraint": "high", "fall_constraint": "low"}


def check_pulse_widths(model, where="model"):
    """Every pulse-width table whole, each width the passing end of a converged search."""
    records = model.get("pulse_widths", [])
    if not isinstance(records, list):
        raise ModelError(f"{where}: pulse_widths is not a list")
    for record in records:
        name = f"{where}: {record.get('pin')} min_pulse_width when {record.get('when')}"
        if record.get("timing_type") != "min_pulse_width" or not record.get("when"):
            raise ModelError(f"{name}: not a min_pulse_width record with a when condition")
        for key, level in PULSE_GROUPS.items():
            table = record.get("tables", {}).get(key)
            if table is None:
                raise ModelError(f"{name} lacks {key}")
            if table.get("level") != level:
                raise ModelError(f"{name} {key} holds the {table.get('level')} pulse, "
                                 f"not the {level} one")
            index, values, searches = table.get("index_1"), table.get("values"), table.get("searches")
            if not isinstance(index, list) or not index:
                raise ModelError(f"{name} {key}: no index_1")
            if not isinstance(values, list) or len(values) != len(index) \
                    or not isinstance(searches, list) or len(searches) != len(index):
                raise ModelError(f"{name} {key}: {len(index)} values and searches wanted")
            for slew, value, search in zip(index, values, searches):
                point = f"{name} {key} ({slew:g})"
                if search.get("status") != "converged":
                    raise ModelError(f"{point}: search {search.get('status')}: "
                                     f"{search.get('reason', 'no reason recorded')}")
                if not search.get("runs", 0) <= search.get("limit", -1):
                    raise ModelError(f"{point}: {search.get('runs')} runs exceed the limit "
                                     f"of {search.get('limit')}")
                bracket = search.get("bracket", {})
                if not (bracket.get("pass_verdict") is True and bracket.get("fail_verdict") is False):
                    raise ModelError(f"{point}: the bracket lacks a passing and a failing end")
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise ModelError(f"{point}: width {value!r} is not a positive number")
                if value != bracket["pass"]:
                    raise ModelError(f"{point}: the written width is not the passing end")
