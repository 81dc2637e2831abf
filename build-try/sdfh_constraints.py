# throwaway driver: SI and SE constraint tables of SDFHx1 at tt, written to a json
import json, sys, time
from strobewave import build as b
from strobewave.measure import constraint, window
from strobewave.runner import Runner

pins = sys.argv[1].split(",")
jobs = int(sys.argv[2])
kit, header, cell, prepared = b.prepare("SDFHx1", "tt", "build-try")
cell.constraints = [c for c in cell.constraints if c["pin"] in pins]
modelcard = kit.model_card("tt")
includes = [prepared, modelcard, kit.osdi]
netlist_path = f"../../netlist/{prepared.name}"
with Runner("build-try", kit.osdi, jobs=jobs, progress=True) as runner:
    header.windows = window.calibrate(cell, header, runner, netlist_path, str(modelcard), includes)
    began = time.monotonic()
    tables = constraint.tables_of(cell, header)
    rounds = constraint.run_tables(cell, header, tables, runner, netlist_path, str(modelcard), includes)
    records = b.constraint_records(header, tables)
    print("rounds", rounds, "seconds", time.monotonic() - began, "ran", runner.ran, "hits", runner.hits)
json.dump(records, open(f"build-try/sdfh_{'_'.join(pins)}.json", "w"), indent=1)
