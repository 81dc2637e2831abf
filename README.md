# strobewave

strobewave characterises the sequential cells of the ASAP7 kit (R flavour) into Liberty models and a flop datasheet. Every number it writes comes from its own ngspice runs of the kit's transistor netlists, read with the kit's BSIM-CMG models at the supply and temperature of the kit's shipped SEQ header. The header also supplies the thresholds, the units and the normalized driver waveform that shapes every input edge. Each cell is characterised on the index axes of its own tables in that file, so DFFHQx4 takes loads up to 92.16 fF where the library's templates stop at 46.08 fF. A role of which the cell has no table keeps its template's axes, and the model file records each role's axes and where they came from.

## 1. Use

The commands below set up and run the project. `make` and `make test` need $PDK_ROOT and $FLOW_HOME set to the kit and the flow.

| command | does |
|---|---|
| `make setup` | creates .venv and installs the package with pytest |
| `make` | creates .venv, installs the package, and characterises every cell and corner built so far into build/ (DFFHQNx1 at ff, tt and ss, DFFHQx4 and SDFHx1 at tt) |
| `make test` | runs the tests (pytest), the project's own checks of the sample (`make check`) and `signoff run signoff/sample.toml` on the build |

`make pytest` runs the tests alone, in about a minute and a half, and is the quick test while working. `make drives` builds every drive of each described family at tt with its arcs and capacitance under build/drives, holds one state of each family at each corner that make builds, and writes reports/drives.md (section 3).

`make JOBS=N` sets the number of ngspice workers (default: every core that the process may use, as `nproc` counts them; `-j 0` on a command means the same, and a negative count is refused). A `--build` or `--out` folder that cannot be written is refused with a one-line message and exit 2 before any run. An interrupt (Ctrl-C) ends a command with one line and exit 130, and a run folder or the cache folder removed while decks run ends it with one line and exit 2. Either way every worker and its ngspice run are ended, each finished result stays in build/cache, and a rerun resumes from there. The own checks that run decks end the same way. `make sample` builds the CI sample alone, and `make signoff-library` judges every cell and corner, the cells built at every corner with signoff/library.toml and those built at tt only with signoff/cells-tt.toml, and writes both verdicts to reports/library.md. `make check-library` runs the project's own gates over the same cells and corners and adds their verdicts to that report (section 4). The CI script, .ci/run, empties build/ and then runs `make setup`, `make sample` and `make test`, and prints the open items and the time of each stage.

The written delays run above the kit's own tables at every corner, and the slews less so. Sign-off's reference check of `make signoff-library` at 81c808b gave the median errors below, and its files build/signoff/NAME/models/reference.CORNER.csv give the signed medians, each over the 98 points of a cell's CLK-to-output cell_rise and cell_fall (delay) or rise_transition and fall_transition (slew) tables. The bound is 25 % (specification section 7).

| cell | corner | kit median (sign-off) | delay, signed median | delay, range | slew, signed median |
|---|---|---:|---:|---:|---:|
| DFFHQNx1 | ff | 3.0 % | +4.9 % | +2.2 to +11.2 % | +2.1 % |
| DFFHQNx1 | tt | 4.3 % | +6.1 % | +3.3 to +11.9 % | +3.4 % |
| DFFHQNx1 | ss | 6.6 % | +8.1 % | +4.9 to +12.0 % | +5.4 % |
| DFFHQx4 | tt | 4.4 % | +6.4 % | +4.4 to +10.6 % | +3.6 % |
| SDFHx1 | tt | 4.4 % | +6.2 % | +3.4 to +11.6 % | +3.6 % |

The CI sample is DFFHQNx1 at tt whole and SDFHx1 at tt in part: its CLK-to-QN arc, the setup and hold of SE (searched in both complements of D and SI), and the capacitance of its pins. Section 5 gives the arithmetic that sets it. SAMPLE_PARTS in the Makefile names these parts, and both the build and the own checks take them from there. The sample is built under build/sample, so it never overwrites the whole library under build/ and is never overwritten by it. Both share the cache.

The outputs land under build/, as listed below.

| path | content |
|---|---|
| build/model/CORNER/CELL.json | every measured figure of a cell and corner, with each search's bracket and the deck hashes |
| build/lib/CORNER/CELL.lib | Liberty of one cell and corner |
| build/verilog/CELL.v | Verilog model with a specify block at the third slew and third load of the cell's axes (20 ps, and 2.88 fF or 5.76 fF for DFFHQx4), taken from the last corner that make writes for the cell (ss for DFFHQNx1) |
| build/sample/ | the CI sample's model/, lib/ and verilog/, laid out as above, with make's stamps |
| build/cache/ | parsed ngspice results, keyed by the hash of the filled deck, its included files and the ngspice version |
| build/run/wNN/ | the run folder of each worker, with the log of each failed run (failed-HASH.log, and failed-HASH-OPTION.log for each option tried again) |
| build/drives/ | models and Liberty of every drive of the described families at tt (`make drives`), apart from the library |

The committed sample under lib/ is the Liberty that CI builds under build/sample/lib/, and sign-off's rebuilt check compares the two.

A model can hold part of a cell. `python -m strobewave model CELL CORNER --parts arc,capacitance,constraint:SE` builds only the parts named, and `python -m strobewave --out DIR` puts models, Liberty and Verilog under DIR while the cache and run folders stay under build/ (`--out` goes before the command, as `--build` does). Without `--parts` every part of the description is built. The parts are listed below.

| part | builds |
|---|---|
| arc | every [[arc]] of the description, and the max_capacitance of its outputs |
| constraint:PIN | every [[constraint]] of PIN |
| capacitance | the capacitance of every input |
| pulse_width | every [[pulse_width]] |
| leakage | the leakage of every state that the function allows |
| internal_power | the energies of every arc edge and every [[internal_power]] entry, and needs arc and leakage |

An unknown part, or one that the description lacks, is an error that lists the parts the description has. The model file records the parts built and names every description entry left out, and `model` prints them. The Liberty of a partial model holds no group of a part left out (no leakage_power without leakage, for instance), and nothing is given a default. A model that leaves nothing out must hold every part of its description.

The liberty and verilog commands leave out of their views every table that an arc: row of signoff/pending names for the cell and corner (`--pending` reads another list). The row's key is the one that the direct constraint and pulse-width checks give the table, arc:CELL/CORNER/PIN/TIMING_TYPE/GROUP, with the when condition before the group for a pulse width (arc:SDFHx1_ASAP7_75t_R/tt/SE/hold_rising/rise_constraint, for instance). The model file keeps the table, because the searches check reads its records. A Liberty timing group keeps its other table and is not written when both are listed. Where the hold of a data edge is listed, the Verilog checks that edge with $setup alone, where the setup is listed with $hold alone, and where both are listed not at all. A row that names neither a table of the model nor a part that the model leaves out is stale and fails the command, as a missing list does. The views of the library and of the sample depend on signoff/pending, so make writes them again when a row comes or goes.

## 2. Tools

The project needs ngspice 45 with OSDI, OpenSTA (sta), Yosys, Icarus Verilog, Python 3.11 and the sign-off command `signoff`, all from the machine image. make, coreutils (date, nproc, tee, tail and the stdbuf that ngspice runs under) and grep come from Debian's packages, and .ci/run installs them with apt-get (the package lists fetched once) before it checks that every tool is on PATH. `signoff` is the project's sign-off: it simulates the written Liberty again and judges it. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN, PARTIAL, FAIL or ERROR is not.

Open items stand in signoff/pending, one row each with its reason. CI prints the list. No release is cut while it holds a row.

## 3. Built so far

Each cell is described once for its family (strobewave/cells/FAMILY.toml), so DFFHQN.toml serves DFFHQNx1, DFFHQNx2 and DFFHQNx3. The kit's exact name is read from its netlist, a missing drive is replaced by the nearest one of the family with a note in the model file, and `model` prints the description that it used. A requested name is matched with its case, as Liberty and Verilog read it, and one that differs from a kit name in case alone is refused with the kit's spelling first (for dffhqnx1 the error asks whether DFFHQNx1 was meant). A family with no description is an error. For a kind that is built, the error names the nearest described family of that kind, so DFFLQNx1 is pointed to DFFHQN. For a kind that is not built yet, it says so and names the kind's row in signoff/pending, so ASYNC_DFFHx1 and DFFASRHQNx1 are told that their kind is not built. The kind of a kit cell is read from its group in the kit's SEQ Liberty at tt (an ff or latch group, or the clock_gating_integrated_cell attribute of a clock gate), and a flip-flop whose ff group has clear or preset is of the asynchronous kind. The kinds not built yet are listed below with their rows.

| kind | open item |
|---|---|
| flip-flop with asynchronous clear or preset | plan:cells:ASYNC_DFFHx1 |
| latch | plan:cells:DLLx2 |
| clock gate | plan:cells:ICGx2 |

The cells built so far are listed below.

| cell | kit cell | corners | description |
|---|---|---|---|
| DFFHQNx1 | DFFHQNx1_ASAP7_75t_R | ff, tt, ss | DFFHQN.toml |
| DFFHQx4 | DFFHQx4_ASAP7_75t_R | tt | DFFHQ.toml |
| SDFHx1 | SDFHx1_ASAP7_75t_R | tt | SDFH.toml |

Each cell holds its CLK-to-output delay and transition (rise and fall, 7 slews by 7 loads, timing_sense from the side states, non_unate for a clock edge), max_capacitance, setup and hold by pushout (rise and fall, 7 by 7), the capacitance of every input (measured on a second toggle), the minimum pulse width of CLK (high and low pulse, in both stored levels, by the level-held criterion), the leakage of every state that the function allows (each clocked in and then solved at rest, as below), and internal power: the output edges from the supply charge of the edge runs, and every input edge that leaves the output unchanged as input-pin internal_power under its when condition. The load's share follows OpenSTA's convention of half C V squared per output transition.

DFFHQx4 has a positive output, so Q rises when a 1 is captured. SDFHx1 stores SE ? SI : D and drives QN, and its Liberty carries the scan mux as the ff's next_state and a test_cell group with SI as test_scan_in, SE as test_scan_enable and QN as test_scan_out_inverted. The setup and hold of its D, SI and SE are each searched in both complements of the inputs that the pin selects between (D over SI = 0 and 1 with SE low, SI over D with SE high, SE over D = 0, SI = 1 and D = 1, SI = 0). The larger requirement is written, the model file names the complement that set it (the governing one) and keeps both searches, and a point where either search fails has failed. SDFHx1's internal power misses the energy gate of section 4 and is left out of its Liberty at tt, standing in signoff/pending with its error.

A setup or hold search keeps one simulated failing and one simulated passing separation and has converged when they lie within 0.1 ps, with the passing end written (limit 24 runs a point). Every search and its reference run load the output with the first load of the cell's delay axis (0.72 fF, 1.44 fF for DFFHQx4), and the written values hold for that load. The four corner points of a first complement scan 11 fixed separations from -250 to 250 ps first. Every other point starts from a value predicted by its converged neighbours, in the order below, and its first bracket is the spread of the predictions, never narrower than the 0.1 ps convergence width.

| prediction | from | kind |
|---|---|---|
| plane | the three points of a converged square beside the point, corrected by the miss of the same plane at the two neighbours that span it | close |
| line | the two and the three nearest converged points along each axis, in the square root of the transition | rough |
| other complement | the first complement's value at the point, moved by the offset at a converged neighbour and by that offset carried on in a line | rough |

A point with a close prediction starts at once, and a lone close prediction opens a bracket of 0.1 ps each side. A table whose points have only rough predictions starts one of them at a time (the one with most converged neighbours), with a bracket of 1 ps each side for a lone one, so that close predictions follow. A later complement is seeded at its first point from the first complement's value. A bracket whose ends agree is widened geometrically, following the line through the two nearest metrics where it crosses zero within that step. Inside a bracket a run is set half the resolution past the flip that the metric estimates (the line through two passing runs, or regula falsi with the Illinois correction, or the midpoint where the metric is undefined), on the side of the nearer end, so that an exact estimate closes the bracket with that run or the next.

max_capacitance of an output is the largest load at which every output transition of its arcs, over every input slew and edge, stays within the last slew of the header's delay template (320 ps), the largest slew that a reader can look up without extrapolating. The worst transition at each load of the grid is interpolated linearly between loads, and an output whose transitions all stay inside takes the last load of its axis, since nothing past the grid was measured. reports/drives.md lists each drive whose max_capacitance falls below the end of its load axis, with the transition that set it.

Every run ramps the supply from zero over 10 ps and waits one settling window before its first edge, so the operating point is the trivial one. Every run sets ngspice's Newton current tolerance (abstol) to 10 pA, because at the default 1 pA the solver noise of SDFHx1 cut its time step to about 1 ps (a setup deck ran 2.6 times longer with its clock-to-output equal to 0.1 fs). Settling windows and transient lengths are scaled for each corner from a first measured run of the fastest and slowest clock edge at the lightest and heaviest load (strobewave/measure/window.py).

Four hazards stopped transients of this kit with "timestep too small", or slowed them, and each is handled in every deck, as the table below gives. They were found on DFFHQNx2's edge deck at tt, which stopped at 40 ps slew and 23.04 fF at 1.00165 ns at node n_4_7 with every rerun option, and on long leakage holds of DFFHQNx1 at ff and ss, SDFHx1 and DFFHQx4 at tt, which stopped at node n_m0_g or crept.

| hazard | seen | handling |
|---|---|---|
| a PWL corner a few zeptoseconds past the end of a run of steps | DFFHQNx2's clock edge ends at 1.00164707143 ns as printed to 12 digits; after the corner before it ngspice stepped 0.1, 0.2, 0.4, 0.8, 1 and 1 ps and landed 1e-21 s short, took a step of 1e-21 s to reach the corner, and no Newton iteration converged at that step or any shorter one. The node named, n_4_7, is a via node of net 4 joined to n_4_16 by a 10 micro-ohm resistor, where the residual was largest. KLU gave way there with or without that resistor shorted, and ngspice's sparse solver converged. The same deck with the corner 1e-20 s later stopped too, and with it 2.9e-20 s later it ran. ngspice merges a corner with the current time only within 100 ulps or ten times its least step, which is 1e-11 of the largest step (1e-22 s here), and takes no option that widens it | every time written into a deck lies on a grid of 1 fs and every largest step on a grid of 10 fs, printed exactly (strobewave/deck.py), so a run of steps ends on a corner within ngspice's own 100 ulps or at least 0.1 fs short of it |
| the kit's 10 micro-ohm parasitic resistors in KLU | 251 resistors of the netlist are 10 micro-ohms (the next smallest is 31 milli-ohms); their 1e5 S stamps beside the pS of nets held by leakage leave KLU's solution too coarse for Newton's tolerances, so DFFHQx4's holds with CLK low took 34 Newton iterations a time point against 2.3 with CLK high (a hold of 1,000 windows took 12.5 s, and 0.8 s with the resistors shorted, at 2.1 iterations a point, as with ngspice's own sparse solver) | a resistor below 1 milli-ohm is written as a zero-volt source in the prepared netlist and in the checks' own netlist path; it drops some nV at most |
| a largest step of one settling window across the clock-in edges of a leakage deck | at 20 to 140 ps a step, ngspice crossed the 320 ps clock-in edges and the latch flips after them in steps of several ps, and then no shorter step converged: DFFHQNx1 at ff at 302 ps as QN fell (at second order; the shorted resistors alone also cured this one), and SDFHx1 at tt at 1.353 ns as its master fell at 33 mV/ps (at first order, with the resistors shorted, with ngspice's sparse solver and with each tolerance tried); both ran with a largest step of 10 ps or less | the clock-in run of a state uses the fastest edges with the edge decks' step (at most 1 ps), and every hold starts from the nets at the end of that run, or of the solve at rest, with its inputs static, so no edge is crossed with a long step |
| KLU in a long hold | DFFHQNx1's CLK-high states at ff, held from their clocked-in nets, ran out 10,000 time points at 59 to 144 us. A copy of the held deck of CLK & !D & !QN took 562,114 Newton iterations over 13,326 time points, 3,326 of them rejected, and reached 98.1 us: its step grew to 13 ns, Newton failed at the next doubling, the step was cut by 8 and grew again, long after every net had come to rest. With the least step raised to 5 ns the same deck stopped at 0.232 us naming the branch current of xdut.x_pm_dffhqnx1_asap7_75t_r%4.vr64, one of the zero-volt sources that stand for the kit's 10 micro-ohm resistors, which carries leakage alone. With ngspice's own sparse solver the deck took 3 iterations a point and settled at 1.07 ms after 58 points, at 95.11 pW against the written 95.11 pW, and SDFHx1's slowest states at tt settled at 105 us after 50 points instead of 7,236 | the holds (decks/held.sp) use ngspice's sparse solver; every other deck keeps KLU, without which a flop's operating point fails |

The landed tables did not move beyond sign-off's rebuilt bound of 1 % or 0.5 ps with the cure (section 5). A transient that ngspice stops with "timestep too small" is still run once more with Gear integration and then with trtol=1, because a step chosen by the truncation error can end just short of a corner by chance, and the model file records the option that ran. A result made by a rerun with other solver options (Gear, then trtol=1) is cached under the first deck's key with the option that produced it, and a record whose option is no longer part of the rerun rule is dropped. A record cached before the option was stored is read by the rerun entry of its results, which every rerun has carried, so one without it ran with the default options. A deck that stops with every option fails, and its error names the deck, the point that stopped with what it runs (arc, edge, slew and load, or the constraint and separation, or the state), and each option tried with the log of its run, kept in the run folder under its own name. Every drive of each described family (DFFHQNx1 to x3, DFFHQx4, SDFHx1 to x4) is built at tt with `make drives`, and one state of each family is held at each corner that make builds, as the proof that no deck stops on another drive or corner (reports/drives.md).

Leakage is solved at rest. Each state is clocked in by the fastest edges and held 50 settling windows at the edge decks' step (decks/leakage.sp), and every net of the cell is read at the end. ngspice's op then solves the state (decks/rest.sp) with the inputs at their levels and a nodeset on every net from that run, on the cell with its parasitic resistors shorted and its capacitors left out (build/netlist/CELL_dc.sp, written by strobewave/nets.py from the prepared netlist). The solve is direct Newton iteration alone: gmin and source stepping start from nets that no nodeset holds and can land in the other stored level, and ngspice's transient operating point ends wherever its pseudo-transient ends, at rest or not. The written leakage of a state is the power that its transistors dissipate, the sum of current times voltage over the four terminals of every device. A solution that leaves the output or any net that drives a gate off its rail, or moves one across half the supply from the clock-in run, has lost the stored level and fails the state. Each state is solved three times more, started from its solution with reltol, abstol and vntol each tightened tenfold in turn, and the largest move of its power is its spread, written in the model file and the leakage report (aim 1 % or 1 pW); a tightened solve that does not converge is recorded as such and gives no value. A state that the solve cannot reach is held instead from the nets at the end of its clock-in run with its inputs static (decks/held.sp), by the settled rule below, and takes the device power at the end of its first settled decade; a hold that settles in no decade gives no value and fails the state.

A hold is a transient of the full netlist on ngspice's own sparse solver, Gear at first order, whose time step may grow to a tenth of its stop time. It pauses at 0.1 us and at the end of each decade after it, to 10 ms, and at each pause the deck prints the device power and the largest move of a watched net since the pause before (one net of each group joined by resistors, and the output). A decade is settled when its device power moved within 1 % of its value at the decade's end or 2 pW, whichever is larger, and no watched net moved more than 5 mV; the hold ends at its first settled decade. ngspice itself ends the hold at 1,000 time points (its `stop after` breakpoint), so no hold is bounded by seconds, and the deck's own settled test is read back and judged again in Python, which fails a hold that ended for no reason the rule gives. The power from the supply currents decides nothing: between 1 and 2 us of SDFHx1's CLK & D & !SI & !SE & !QN held from its clocked-in nets it moved under 2 pW while the device power fell 12 pW and nets moved about 100 mV, and it takes in the Newton residual. The rule is strobewave/measure/leakage.py's RULE, and the leakage check holds by the same one (strobewave/qa/leakage.toml; a test keeps the two equal).

Two findings set this method. First, the power from the supply currents is not the leakage of an ngspice solution: Newton stops when every node moves by less than its voltage tolerance, and a net tied to a rail through an on device can then leave tens of pA unbalanced, which the supply current takes in whole while the device currents barely move. On the full netlist the source currents of SDFHx1's !CLK & !D & SI & !SE & !QN at tt summed to -65.5 pA instead of zero, and its supply power at rest was 279.8 pW against 233.6 pW dissipated in its devices. Second, the kit's parasitic networks join nets by resistors down to 10 micro-ohms, and a group of such nets held from outside only through devices that are off makes the DC matrix too ill-conditioned to place that group within some mV: on the full netlist direct Newton found no solution in five of SDFHx1's states (SE high and SI low), where ngspice's transient operating point reported the matrix singular at xdut.n_13_12 and ran for minutes without ending, and restarting a solve from its own solution moved CLK & D & !SI & !SE & !QN by up to 4 % (162.9 to 169.4 pW). On the shorted cell the resistors, which carry only leakage at rest, move no net by more than about a nV, every state of the three cells solves, the source currents close within 4 pA, and the restarts move that state by under 0.2 %.

## 4. Own checks

The checks below judge what sign-off does not re-simulate. Each fails CI when missed, and each writes a short report that names the characterisation run it read. Each reads the sample under build/sample and takes its tables from the cell descriptions restricted to the sample's parts (passed on its command line as `--parts CELL=PARTS`), never from the written Liberty. A table of a selected part that is missing from the Liberty or the model file is therefore a miss. A cell whose parts hold nothing of a check's kind is named as such in its report, and a check that finds nothing to judge in any cell fails. A cell that holds the check's part but gives it no item to judge (no table, state or cycle) is a miss.

| command | judges | bound | report |
|---|---|---|---|
| `make check-searches` | every search record of each sample model file: converged bracket, passing end written, count of runs within its limit; every search table of the description among the sample's parts must be in the model; for a table searched in complements, each complement's records, the written value equal to the governing complement's passing end, and no other complement's passing end above it | exact, 0.1 ps bracket | reports/searches.md |
| `make check-constraints` | every setup and hold table of the cell descriptions, at fixed-seed points off the grid (strobewave/qa/constraints.toml): the criterion met at the written value plus 2 ps and missed at less 2 ps, by direct runs on the kit netlist read through the check's own path; a table searched in complements is run in each of them at the same points, every complement must be met above, and the governing one (whose own table is largest at the point) must be missed below; the flip, a score that does not gate, is searched in the governing complement alone | 2 ps | reports/constraints.md |
| `make check-pulse` | every minimum pulse-width table of the cell descriptions, at fixed-seed clock slews off the grid (strobewave/qa/pulse.toml): the level held after a pulse of the written width plus 2 ps and lost at less 2 ps, by direct runs on the kit netlist read through the check's own path | 2 ps | reports/pulse.md |
| `make check-leakage` | every state of the cell's function, solved at rest again on the kit netlist read through the check's own path, and then held twice as a transient on the full netlist with its inputs static, once with every net starting at that solution (the second simulation) and once from the nets at the end of its clock-in run, each by the settled rule of section 3 (strobewave/qa/leakage.toml): a state passes only when both holds settled, kept the stored level and lie within the bound of the written leakage_power, since the hold from rest starts at the written solution and so checks only the solve while the hold from the clocked-in nets is the independent one; a hold that ended unsettled is a miss with its drift, and a hold that stopped or lost the level is a miss | 5 % or 10 pW | reports/leakage-sample.md |
| `make check-energy` | whole clock cycles of each cell (strobewave/qa/energy.toml) run on the kit netlist through the check's own path, against the sum that an STA reader forms from the written Liberty: pin entries under their when, output arc entries, half C V squared per output transition and the written leakage; every written power table must be read by some cycle. A [[cover]] entry of a cell adds a cycle for each internal power pin, side state and stored level of its description (clock in the stored level, raise CLK where the state has it high, move the other inputs, pulse the pin, lower CLK), so every when condition is read | 5 % | reports/energy.md |

`make check-library` runs the five checks above as the library's own gates over every cell and corner that make builds: CELLS at each of CORNERS and TT_CELLS at tt, the list LIBRARY of the Makefile, each with its parts from LIBRARY_PARTS. It reads the models and Liberty under build/, never those under build/sample or build/drives, with the seeds, counts and bounds of the sample's checks, and CI does not run it. Each gate runs over the whole list in a process of its own, so a cell that fails to run is named and the others are still judged. A gate writes its full report to reports/library-GATE.md and its verdicts to build/qa/library/GATE.json, and `python -m strobewave signoff-report` with `--gates build/qa/library` lists them beside sign-off's in reports/library.md. The table there gives, for each cell, corner and gate, the verdict (pass, miss, judged nothing, failed to run or part left out), the items judged and passed, the worst figure against its bound, the characterisation run and the check run. A gate that found no item in a part that the model holds is judged nothing and fails, and a gate whose kind the model's parts leave out is shown as part left out, which the part's own row decides. A result that is missing, or that judged another characterisation run than the model's, is shown as not run. The target fails unless every gate passes at every cell and corner, and it depends on the library's views as `make signoff-library` does. `make signoff-library` writes the same report with the gates' last verdicts and fails on sign-off alone.

As for the sample, each gate lists its tables from the cell description, so a table missing from the written Liberty is a miss unless a row arc:CELL/CORNER/ARC of signoff/pending gives the error measured for it. Such a row must name the run that measured it as `check run` followed by its 12-character hexadecimal id, and the error as a number with its unit (fs, ps, ns, us, %, fF, fJ, pJ, pW, nW or mV, such as -2.22 ps). A row that lacks either is refused with its key and what it lacks, and the constraint and pulse gates and the library report then fail to run. A table that misses is left out of the written Liberty and stands in signoff/pending as such a row, and a cell or corner that misses stands there as library:liberty:CELL/CORNER/present. A part that LIBRARY_PARTS leaves out of a cell is judged by no gate, so reports/library.md gives it a row of its own, which passes only where signoff/pending names it as arc:CELL/CORNER/PART with its error.

The planted fault of the late-end setup search (tests/faults/late-setup.patch) is a [[fault]] entry of signoff/sample.toml, caught by the searches check. Its build, `make model-only CELL=DFFHQNx1 CORNER=tt`, remakes from the cache the sample's model file that the searches check reads.

## 5. Cost

Every figure below comes from the model file of the characterisation run named with it, or from the check run that a report names. Seconds are the wall time of each one-thread ngspice process, measured when the deck ran (a cache hit keeps the figure of the run that filled it), so they rise when the machine is loaded.

### 5.1 Constraint search

reports/cost.md compares DFFHQNx1 and SDFHx1 whole at tt built from an empty cache by the search of section 3 and by the landed search at 1b2dba4. The two builds ran side by side, each with three workers held to three cores of its own (`taskset`), while the two-core CI of section 5.2 ran on the remaining two, so their seconds compare. The totals are listed below, with the range of runs a point over the tables and complements of each cell (corner scans included).

| cell | run before | runs a point before | core-minutes before | run after | runs a point after | core-minutes after |
|---|---|---:|---:|---|---:|---:|
| DFFHQNx1 | 410e3798ed05 | 8.35 to 8.92 | 19.50 | 4d9303827d73 | 4.65 to 4.98 | 14.49 |
| SDFHx1 whole | fec9b8599fcc | 4.24 to 15.55 | 117.76 | 11f897726541 | 3.80 to 5.12 | 78.46 |

The constraint deck holds the saving: DFFHQNx1 took 960 runs against 1,709 (7.68 core-minutes against 12.67) and SDFHx1 5,442 against 9,688 (53.52 against 95.20). A run cost 0.480 s against 0.445 s for DFFHQNx1 and 0.590 s in both builds for SDFHx1. The other decks are unchanged. DFFHQx4, built in the library beside other runs, took 4.80 to 5.20 runs a point in run 7d2e7931ae9e against 9.0 to 9.3 in run ea6114f37cd4. The four scanned corners of a first complement still take 15 to 23 runs each and the points started from rough predictions 4 to 11, while a point started from a close prediction takes 3 or 4.

### 5.2 CI on two cores

.ci/run ran on clean clones of main, held to two cores with `taskset -c 0,1` and an empty HOME, so that make's workers and nproc count two. The other six cores were busy both times: at c787173 with the library's sign-off and the energy check on three workers, and at 2bd2bdc with the two builds of section 5.1 on six. The stage times are listed below.

| stage | c787173 (s) | 2bd2bdc (s) |
|---|---:|---:|
| packages | 3 | 4 |
| setup | 22 | 22 |
| build | 1186 | 1428 |
| test: pytest | 76 | 71 |
| test: check-constraints | 164 | 143 |
| test: check-pulse | 35 | 33 |
| test: check-leakage | 22 | 17 |
| test: check-energy | 12 | 7 |
| test: sign-off | 68 | 51 |
| all | 1591 (26 min 31 s) | 1779 (29 min 39 s) |

The sample is DFFHQNx1 at tt whole and SDFHx1 at tt with its arc, capacitance and SE setup and hold, runs 4d9303827d73 and cc804ba41cf1. At c787173 their ngspice runs took 12.71 and 19.91 core-minutes, 32.62 in all, against 38.9 at 4a752eb, whose figures were measured on eight cores. The build stage took 1.21 times the ngspice seconds over two cores, because each search round waits for its slowest deck. Building the two cells side by side (`make -j 2 sample`, at eda48ea) took 1197 s and doubled each run's measured seconds, so CI builds them one after the other.

### 5.3 Room for the kinds to come

The latch, clock-gate and asynchronous kinds each enter the sample on the cell that carries them with the tables that their work items name, on the full 7 by 7 grid. Their cost below is counted from those tables at the rates of the run at c787173: 4.8 runs a point (the mean of the sample's 12 tables) and 14 reference runs for each constrained pin and complement, 0.432 s a constraint run and 0.938 s an edge run on DLLx2 and ICGx2 (DFFHQNx1's rates) and 0.544 and 1.263 s on DFFASRHQNx1 (SDFHx1's). The build minutes are the core-seconds over two cores times 1.21, the direct constraint check adds 13.7 s a table (164 s for the sample's 12) and sign-off about 35 s a cell.

| kind | cell | tables in the sample | edge runs | constraint runs | core-minutes | CI minutes |
|---|---|---|---:|---:|---:|---:|
| latch | DLLx2 | CLK to Q and D to Q, rise and fall; setup and hold of D, rise and fall | 212 | 955 | 10.3 | 7.7 |
| clock gate | ICGx2 | CLK to GCLK, rise and fall; setup and hold of ENA, rise and fall | 114 | 955 | 8.8 | 6.8 |
| asynchronous | DFFASRHQNx1 | RESETN and SETN to QN; recovery and removal of one control | 114 | 484 | 7.1 | 5.3 |
| clock gate, more | ICGx2 | setup and hold of SE, rise and fall | 0 | 955 | 6.9 | 5.1 |
| scan, more | SDFHx1 | setup and hold of SI in both complements, rise and fall | 0 | 1,910 | 17.3 | 12.3 |

With the three kinds, two-core CI comes to about 46.4 minutes (26.5 measured and 19.9 added), 1.4 minutes past the 45 that keep 15 of the specification's 60 in reserve. ICGx2's SE (5.1 minutes) and SDFHx1's SI (12.3) therefore stay out of the sample, and SI waits behind the three kinds. At the rates of the run at 2bd2bdc, with the other cores busier, it would come to over 50 minutes. The largest item that can still be won is the wait at the end of each search round, 207 s of the build at c787173, and the pulse-width search, which still starts from a line and a 1 ps bracket and takes 10.6 runs a point (296 runs, 2.7 core-minutes of DFFHQNx1).

### 5.4 The whole library

`make` builds DFFHQNx1 at ff, tt and ss (runs daf913fa1ad2, 4d9303827d73 and 37f79a8ab365), DFFHQx4 at tt (run 7d2e7931ae9e) and SDFHx1 at tt without its internal power (run 2fec261d1fdc, whose other decks are those of the whole run 11f897726541). The build of this library from an empty cache at f1f41c2, made again from the cache after each later change, gave the same runs. `make signoff-library` at 81c808b ended SIGNOFF PASS for both configurations (reports/library.md): signoff/library.toml 73 of 73 arcs items (worst 1.09 % at ff, 0.90 % at tt, 0.79 % at ss) and signoff/cells-tt.toml 55 of 55 (worst 0.29 % for DFFHQx4, 0.60 % for SDFHx1), SDFHx1's SE hold_rising rise_constraint being left out under its arc: row.

`make check-library` at 81c808b passed every gate at every cell and corner of that list (reports/library.md), SDFHx1's energy being a part left out under its arc: row. On SDFHx1 whole the energy gate missed 7 of its 67 cycles (check run c7199193bc8c, reports/energy-SDFHx1.md). The target took 281 s with eight workers on eight cores, with nothing else running. The ngspice seconds of each gate are listed below, from the check runs that reports/library.md names. DFFHQNx1's leakage figures hold the clock-in runs and solves of a leakage check run minutes before on the same decks, which the gate found in the cache.

| cell | corner | constraints (s) | pulse (s) | leakage (s) | energy (s) | core-minutes |
|---|---|---:|---:|---:|---:|---:|
| DFFHQNx1 | ff | 75.2 | 53.3 | 40.9 | 5.2 | 2.91 |
| DFFHQNx1 | tt | 78.1 | 60.9 | 38.8 | 6.1 | 3.07 |
| DFFHQNx1 | ss | 87.5 | 87.5 | 57.1 | 8.2 | 4.01 |
| DFFHQx4 | tt | 137.3 | 100.9 | 64.8 | 8.4 | 5.19 |
| SDFHx1 | tt | 473.0 | 90.5 | 195.3 | 0.0 | 12.65 |
| all | | 851.1 | 393.1 | 396.9 | 27.9 | 27.82 |

The direct constraint gate searches the true flip in the governing complement alone, so each point of another complement takes its two runs only. The leakage gate's 128 holds took 67.3 ngspice s (reports/library-leakage.md), where the three unsettled holds of DFFHQNx1 at ff alone took most of its 358.3 s before the holds moved to ngspice's sparse solver. The rest of its cost is the clock-in runs, 321.1 s.

### 5.5 Drives and leakage holds

A hold's time step grows, so its cost is counted in time points. Every hold of the library's leakage gate settled and kept its stored level (reports/library-leakage.md), both from rest and from its clocked-in nets. The slowest took 58 time points, to 1.07 ms, and the most of any cell's clocked-in holds were DFFHQNx1's CLK-high states at ff, which had run out 10,000 points on KLU (section 3). `python -m strobewave.qa.drives --holds-only --run-out -j 1` at 24c37e5 held six states from their clocked-in nets with the settled test made too strict to pass, so that each ran to its count or its stop time, one at a time on a machine doing nothing else. A hold that ends unsettled fails `make drives`, so this command reports every hold as failed. The rates are listed below.

| state | reached | time points | ngspice s | time points a second |
|---|---:|---:|---:|---:|
| DFFHQNx1 at ff, CLK & !D & !QN | 10 ms, the stop | 69 | 0.5 | 139 |
| DFFHQNx1 at ff, CLK & D & QN | 10 ms, the stop | 69 | 0.5 | 136 |
| DFFHQNx1 at tt, !CLK & !D & !QN | 10 ms, the stop | 69 | 0.8 | 90 |
| DFFHQx4 at tt, !CLK & !D & Q | 10 ms, the stop | 69 | 0.7 | 101 |
| SDFHx1 at tt, CLK & D & !SI & !SE & !QN | 10 ms, the stop | 69 | 0.8 | 84 |
| SDFHx1 at tt, CLK & !D & SI & !SE & !QN | 10 ms, the stop | 69 | 0.8 | 88 |

Every state reaches the 10 ms stop in 69 points, so the count binds only a hold whose step is cut, as KLU cut it. The count is 1,000 time points, about 17 times the slowest hold measured and 14 times a hold run out to its stop, and a hold that runs to it costs about 12 ngspice s at the slowest rate above. It was 10,000 on KLU, where SDFHx1's slowest hold settled at 100 us after 7,236 points and a hold that ran to the count cost about 2 ngspice minutes.

CI's leakage stage, `make check-leakage` on DFFHQNx1 at tt, finds its 8 clock-in runs and 31 solves at rest in the cache, since characterisation ran the same decks, and runs its 16 holds: 6.6 ngspice s in the library gate's run of the same decks (check run 4aac77cac6c4). From an empty cache the stage adds the clock-in runs (31.3 s) and the solves (0.8 s), 38.7 ngspice s in all, about 20 s on two cores. Were every hold to run to the count, the 16 holds would take about 180 ngspice s (1,000 points at 90 a second each), about 90 s on two cores.

`make drives` at 24c37e5 built every drive of the three described families at tt and held one state of each family at each corner that make builds (reports/drives.md) in 161 s with eight workers, with nothing else running, each drive from its own run as before. The five holds, now on the sparse solver, settled within 43 time points and kept their stored levels, at powers within 0.01 pW of their holds on KLU, and no deck ran again with another option.

Sign-off's arcs check compares three leakage states of each cell and corner with its own ngspice runs, within a factor of 1.35. In the sign-off run of the library at 1b2dba4 its figures for SDFHx1 lay within 0.9 % of the written ones: CLK & !D & !SI & !SE & QN is written 163.1 pW and sign-off's run gave 163.1 pW, !CLK & D & SI & SE & QN 239.3 pW and 239.0 pW, and CLK & D & !SI & SE & QN 165.9 pW and 164.5 pW (build/signoff/cells-tt/report.json of that run). In its run on the whole build at 493c07f, DFFHQNx1's !CLK & !D & !QN at tt was written 190.1 pW and sign-off's run gave 191.0 pW, and DFFHQx4's !CLK & D & !Q 379.0 pW and 378.7 pW. In the run that the second review read, sign-off gave 233.4 pW for SDFHx1's !CLK & !D & SI & !SE & !QN where the hold had written 259.8 pW; the solve at rest writes 233.6 pW, and the hold's figure was high because it averaged the supply current, which takes in the current that the solution leaves unbalanced (section 3). Sign-off notes that it did not compare leakage in the states of SDFHx1 that its own DC operating point loses.
