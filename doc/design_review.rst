Design review findings
======================

The table below gives every finding of the design review (R1 to R12 from the first plan, S1 to S7 from
its second reading, T1 to T5 from the review of the changed plan, U1 to U5, V1 to V3 and V5 from the second
review of the built library and of its revised plan, W2, W3 and X4 from the third review, W1, W4, X1 and X2 from the fourth, Y1, Y2, Y3, Y5 and Z5 from the fifth, and D1 from a reading of the documents) with its severity, the fix taken and
what covers it now. Severity is judged by the effect on the written library, and a part that is not built
yet is covered by its plan: row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The first budget guessed the cost of a transient and left out the scans and the minimum D-to-Q method,
       so characterising the CI sample would have taken far longer than an hour on two cores.
     - medium
     - Transients stop once the output has settled, the largest time step is tied to the slew, and every
       search starts from a bracket around its converged neighbour. Every run records what each deck cost, and
       the CI sample is sized from those figures. The minimum D-to-Q method is to run at the datasheet points
       only.
     - reports/cost.md (12.3 core-minutes for DFFHQNx1 at tt, run 4856a43b5332), section 4 of the README, the
       stage times that .ci/run prints, plan:constraints:min-dq
   * - R2
     - Planting the doubled channel length gives DFFHQNx1 a new netlist hash, so none of its cached decks is
       reused and the fault copy characterises the whole cell again.
     - low
     - The fault's build remakes only the points that its catching check reads and takes the rest from the
       cache. Its effect on each figure is measured before it is planted.
     - plan:faults:doubled-length
   * - R3
     - The charlib peer step had no cost estimate, although charlib starts one ngspice process for every
       search run and caches nothing between landings.
     - low
     - charlib's cost is taken from a timed run of one DFFHQNx1 table at tt, and the number of jobs of the
       peer step follows from it.
     - plan:checks:peer
   * - R4
     - All six cells, and then three corners, cost hours of CPU, so the work-plan steps that called for them
       could not end in three hours.
     - medium
     - Issues are planned against the CI sample only. make builds the whole library, the README gives the
       measured time of that build, and its sign-off verdict is kept with the run that made it.
     - ``make signoff-library`` (signoff/library.toml, reports/library.md: DFFHQNx1 at ff, tt and ss), the
       three-corner build time in the README, and the plan:cells: rows
   * - R5
     - A search that writes the failing end of its bracket is wrong by at most the 0.1 ps bracket, which
       neither the 2 ps direct check nor sign-off can resolve.
     - medium
     - Both ends of every search's last bracket, their verdicts and the number of runs are kept in the model
       file. The writer and the searches check refuse a written value other than the passing end, and the
       search's unit test feeds it synthetic criteria with a known flip. The direct check keeps its 2 ps
       margin on both sides.
     - tests/test_liberty.py, tests/test_search.py, ``make check-searches`` (tests/test_qa_searches.py,
       reports/searches.md), the fault tests/faults/late-setup.patch in signoff/sample.toml, ``make
       check-constraints``
   * - R6
     - A transparent latch with D settled makes no output edge at its closing edge, so a clock-to-Q pushout
       never flips and every D table of DLLx2 fails, as does removal of RESETN on DFFASRHQNx1.
     - high
     - Every kind of constraint gets a criterion and a reference run of its own: D-to-Q pushout with the
       stored level checked after closing for the latch, no glitch past half swing for hold and removal, and
       the GCLK pulse for the clock gate. The flip-flop criterion is built in
       strobewave/measure/constraint.py, and the planner refuses any other until it is built.
     - plan:constraints:latch-criterion, plan:constraints:recovery-removal, plan:constraints:icg-criterion
   * - R7
     - Because the least D-to-Q sits only a few ps above the separation where capture is lost, the
       golden-section probes fall where Q does not switch, and the search had no test of convergence.
     - medium
     - Probes stay on the passing side of the flip found by the scan, where a lost capture reads as an
       infinite D-to-Q. Convergence needs a bracket of 0.1 ps or less whose middle point is the lowest, and a
       minimum at either end of the range fails.
     - plan:constraints:min-dq
   * - R8
     - With rise and fall of CLK-to-QN swapped, DFFHQNx1 at a light load can still fall within sign-off's 5 %
       or 2 ps at the one point that it draws.
     - high
     - A second-source delay and slew check is made at the point of each arc with the largest difference
       between rise and fall, to 1 %, and it catches the swapped-edges fault.
     - plan:checks:second-source, plan:faults:swapped-edges
   * - R9
     - An operating point with CLK low gave DFFHQNx1 the same QN for either level of D, so half of its leakage
       states were never reached.
     - high
     - Every state is clocked in before it is measured (strobewave.plan.clock_in). Leakage is read at the
       settled end of a held transient, and the output must sit at the level of the state.
     - decks/leakage.sp, tests/test_leakage.py (a wrong stored level fails), ``make check-leakage``
       (reports/leakage-sample.md)
   * - R10
     - OpenSTA writes SDF but no SPEF, so the test design's SPEF could not come from it.
     - low
     - A short writer of the project's own produces the SPEF from the wire capacitances that the project
       assigns, and OpenSTA reads the file back.
     - plan:outputs:sdf-spef, plan:checks:views
   * - R11
     - Sign-off might judge a correct pushout constraint too pessimistic when it disturbs the cell 30 % short
       of the written value.
     - low
     - No fix is needed. Sign-off finds a value too pessimistic only if the cell still works at the shorter
       separation without a glitch and with less than 1 % push-out, and 2 ps short of a 10 % pushout value the
       push-out already exceeds 10 %.
     - ``make signoff`` on the CI sample of characterisation run 4856a43b5332 passed its four setup and hold
       items. Setup of D rising is written as 15.05 ps at CLK 40 ps and D 80 ps, the cell works at 17.05 ps
       and it is disturbed at 9.722 ps.
   * - R12
     - Doubling L of M3 of DFFHQNx1 (the n-device of the master's clocked input inverter) shifts setup and
       clock-to-QN by less than the 2 ps that the direct check resolves, so no timing check sees it.
     - medium
     - The netlist check compares every device and parasitic element of the prepared netlist with the kit
       netlist, which it reads by a path of its own, and it catches this fault. How far the fault moves each
       figure is to be measured and reported with it, and the direct check's bound stays as it is.
     - plan:checks:netlist, plan:faults:doubled-length
   * - S1
     - Held (reports/review_cases.md, case E). SE rising setup of SDFHx1 is 16.9 ps when it stores 1 (D = 0,
       SI = 1) and 29.7 ps when it stores 0 (D = 1, SI = 0), so a table searched for one level can be 12.8 ps
       short.
     - high
     - Every constraint of SDFHx1 is searched in each complement of the inputs that the pin selects between
       (D and SI over SI or D, SE over the two unequal pairs), the second complement warm-started from the
       first one's bracket, and the larger requirement is written at each point with its complement named in
       the model file. A complement whose search fails fails its point.
     - tests/test_complements.py (larger written and named in both orders, failed complement),
       tests/test_plan.py (complements that store nothing are refused), SE of SDFHx1 in the CI sample
       (reports/constraints.md, reports/searches.md), SDFHx1 at tt in reports/library.md
   * - S2
     - Held (reports/review_cases.md, case B). Over a clock cycle that leaves QN unchanged, DFFHQNx1 takes
       1.18 fJ from VDD (0.47 fJ rising, 0.71 fJ falling), which an arc-only model writes as zero.
     - high
     - quiet.sp measures every edge that leaves the output unchanged, in each side state with either stored
       level, and the writer enters it as input-pin internal power under a when condition on CLK, D and QN.
       The clock rise that stores a new level is written as zero on CLK, because its energy is the QN arc's.
     - tests/test_quiet.py (the edges, the held output, the ideal switch), tests/test_power_liberty.py, the
       energy check (reports/energy.md)
   * - S3
     - Held in part (reports/review_cases.md, case C). D-to-Q of DLLx2 stays within 0.01 ps of its floor for
       separations of 1000 ps down to 50 ps, has one 0.66 ps dip near 21 ps and loses capture at 14 ps, so a
       golden-section search over the range can settle anywhere on the floor.
     - medium
     - Where a dip deeper than the stated resolution exists, its bottom is the result, bracketed from the flip
       of the scan. Otherwise the result is the least separation whose D-to-Q lies on the floor within that
       resolution.
     - plan:constraints:min-dq
   * - S4
     - Not seen (reports/review_cases.md, case D). At 20 ps slews and 2.88 fF, DFFHQNx1 starts to capture at a
       CLK pulse between 35.1468 ps and 35.1469 ps wide and no width crossed half swing and fell back, though
       the plan had no criterion or check that would catch such a width.
     - medium
     - A width counts as passing only if the level clocked in is still there after the pulse (for ICGx2, one
       whole GCLK pulse), and the written width gets a two-sided check like a setup. The DFFHQNx1 description
       gives this level-held criterion.
     - tests/test_pulse.py (synthetic outputs that cross and fall back are misses), the direct pulse-width
       check (reports/pulse.md, characterisation run 03643824a313, check run 3cdbd9606017)
   * - S5
     - Not simulated. constraint.sp had no clock period, so the five period columns of the datasheet would
       repeat one value, and the 1.25 ns column would hold a value never simulated at that period.
     - medium
     - Datasheet setup and hold are run with the clock running at each of the five periods, and each result
       keeps its period and deck hash.
     - plan:outputs:datasheet
   * - S6
     - The unseen-point and timed-path checks stood as open rows while CI passed, so an accuracy miss could
       wait on the list instead of failing CI.
     - high
     - The own unseen-point check gives way to sign-off's arcs check, the direct constraint check is built for
       the tables that exist, and the remaining gates are built with the parts that they guard. The list holds
       no accuracy-gate row, and its locked copy, which every sign-off run compares, refuses one.
     - ``make check-constraints`` in CI (strobewave/qa/constraints.py, tests/test_qa_constraints.py,
       tests/test_interpolate.py, reports/constraints.md), the locked-list item of ``make signoff``
   * - S7
     - The settling window was a constant set at tt (80 ps plus 20 ps per fF), so at ss DFFHQNx1 stopped at
       its first edge table with the output at 5 ps slew and 2.88 fF still short of its last ECSM fraction.
     - medium
     - Each corner's windows are scaled from measured runs of its fastest and slowest clock edge into the
       lightest and heaviest load, kept in the model file with their deck hashes, and an output that has not
       completed its edge still fails its point.
     - strobewave/measure/window.py, tests/test_window.py, DFFHQNx1 at ss built by ``make`` and signed off in
       reports/library.md
   * - T1
     - With SE setup of SDFHx1 written at 29.7 ps (case E), the store-1 complement still passes at 27.7 ps, so
       a two-sided check over both complements rejects a correct table, and the searches check finds the
       store-1 record's passing end (16.9 ps) unequal to the written value.
     - medium
     - The model file names the complement that set the value (the governing one). At the written value plus 2
       ps both complements must pass, at less 2 ps the governing one must fail, and the searches check reads
       the governing record and requires every other complement's passing end to lie no higher.
     - tests/test_qa_constraints.py (a non-governing complement met below passes, either miss fails in both
       orders), tests/test_qa_searches.py (the complement records), ``make check-constraints`` and
       ``make check-searches`` on SE of SDFHx1 in CI
   * - T2
     - ICGx2 latches the OR of ENA and SE while CLK is low, so when ENA is high an SE edge has no effect and
       the scan at the corner points of a table finds no flip.
     - medium
     - SE of ICGx2 is characterised with ENA held low and written under the condition !ENA, and only SDFHx1
       takes the two-complement rule.
     - plan:cells:ICGx2, plan:constraints:icg-criterion
   * - T3
     - The energy check failed a correct build, because the writer took C V squared off rising outputs only
       while OpenSTA adds half of it for every transition, so a single 1-to-0 cycle of DFFHQNx1 came out
       short.
     - medium
     - The writer follows the reader's convention for the load's share and states it once, and the energy
       check adds up a 0-to-1-to-0 pair and the 0-to-0 and 1-to-1 cycles the way that the reader does.
     - tests/test_power_liberty.py (the pair sums to the supply energy), tests/test_qa_energy.py (the pair
       against a hand sum), the energy check (reports/energy.md)
   * - T4
     - A hold-fall table that missed its run at plus 2 ps could be dropped from the Liberty and parked as an
       arc: row, and a check that reads only written tables would never draw it again.
     - high
     - Gates read their list of tables from the cell description, so a table absent from the Liberty counts as
       a miss unless an arc: row carries the error that the gate measured. For cells of the CI sample an arc:
       row can come only from a gate's report.
     - ``make check-constraints`` (tests/test_qa_constraints.py, a missing table)
   * - T5
     - A CI sample with one cell of each kind and all of its tables holds 44 constraint tables at 2.8
       core-minutes each (run 4856a43b5332), about 123 core-minutes, more than two cores give in an hour with
       nothing else run.
     - medium
     - CI characterises DFFHQNx1 whole, each cell that a fault touches, and the tables of each later kind on
       the cell that carries it, named by the Makefile's SAMPLE_PARTS. The remaining cells and tables are
       built by make and judged by signoff/library.toml and signoff/cells-tt.toml with the verdict recorded,
       and ff and ss join CI only when the README's arithmetic leaves room. SDFHx1's SE tables in two
       complements cost 32.9 core-minutes, so its SI tables stay out of CI (README, section 5).
     - the cost section of the README (CI in 35 min 0 s on two cores at 9020ea0), reports/cost.md,
       reports/library.md and the plan: rows
   * - U1
     - Larger drives were written on the x1 load axis: the kit gives DFFHQx4 a load axis of 1.44 to 92.16 fF
       and max_capacitance 92.16, and strobewave wrote 0.72 to 46.08 fF, so DFFHQx4 was modelled on half
       its range.
     - high
     - Each cell's index axes (slew, load and constraint) are read from that cell's own group in the corner's
       shipped library, the axes only and never a value, and a cell that the file lacks is refused. The model
       file records each role's axes and where they came from.
     - tests/test_header.py (a two-cell header of different axes, tests/cases/axes_cells.lib, and the shipped
       DFFHQx4 and DFFHQNx1), DFFHQx4 at tt rebuilt on 1.44 to 92.16 fF (run 1b4d1d6a3c39) and signed off by
       signoff/cells-tt.toml (reports/library.md)
   * - U2
     - A leakage state never settled: DFFHQx4's !CLK & !D & !Q moved 127 pW between the last two quarters of
       a 160,000-window hold, so DFFHQx4 was written without leakage and internal power.
     - high
     - Leakage is solved at rest by ngspice's op from the nets of a short clock-in run, on the cell with its
       parasitic resistors shorted, and the written figure is the power that the devices dissipate (README,
       section 3). Every state of DFFHQNx1 at ff, tt and ss, DFFHQx4 at tt and SDFHx1 at tt solves this way,
       and DFFHQx4 carries its leakage and internal power.
     - tests/test_leakage.py (dissipated power against a hand sum, device current closure just past its
       limit, the spread just past 1 % and 1 pW), tests/test_nets.py (the net reader and the shorted cell),
       the leakage gate of ``make check-library`` (reports/library-leakage.md)
   * - U3
     - A DC operating point is no leakage method by itself: op with nodesets on the storage nodes alone
       flipped SDFHx1's stored level, and with nodesets on every net it gave 275 pW against 259.8 pW from the
       hold and 233.4 pW from sign-off's run, moving 1 to 5 % with the tolerances.
     - high
     - The cause was found: the power from the supply currents takes in the current that a Newton solution
       leaves unbalanced (-65.5 pA in that state), and the 10 micro-ohm parasitic groups made the matrix too
       ill-conditioned to place a net held by leakage within mV. The figure is the dissipated power on the
       shorted cell, solved by direct Newton alone with a nodeset on every net; a solution that moves the
       output or a net that drives a gate across half the supply, or leaves one off its rail, fails the
       state. The spread under each tolerance tightened tenfold is written per state.
     - tests/test_leakage.py (a flipped output or gate net fails, a stack net may move), the spread column of
       reports/library-leakage.md, README section 3
   * - U4
     - The own gates judged only the CI sample, so SDFHx1's D and SI tables, its leakage, pulse width and
       energy, and all of DFFHQx4 were judged by sign-off's rough bounds alone.
     - high
     - ``make check-library`` runs the searches, direct constraint, pulse-width, leakage and energy gates
       over every cell and corner that make builds (the Makefile's LIBRARY list with LIBRARY_PARTS), with
       the sample's seeds, counts and bounds, and lists each verdict with its characterisation and check run
       beside sign-off's in reports/library.md. The energy gate derives a cycle for each pin, side state and
       stored level of a cell's internal power, so every written table is read. A part that misses is left
       out of the written library and stands in signoff/pending with its measured error.
     - ``make check-library`` (reports/library.md and reports/library-GATE.md: every gate passes at every
       cell and corner built; SDFHx1's internal power missed the energy gate in 7 of 67 cycles, check run
       c7199193bc8c, reports/energy-SDFHx1.md, and is left out), tests/test_qa_library.py,
       tests/test_qa_energy.py (derived cycles reach their when conditions and move no output)
   * - U5
     - The search cost left no CI room for the last three kinds: 8.3 to 15.6 runs a point made the sample
       51.3 core-minutes.
     - high
     - Every point but the four corner scans of a first complement starts from a predicted value. Planes
       through a converged square of three neighbours, corrected by the miss that the same plane made at the
       two neighbours that span it, are close predictions. Lines in the square root of the transition along
       each axis and the other complement moved by its offset are rough ones, and a table starts one rough
       point at a time only when no close one can start. The first bracket is the spread of the predictions.
       Runs outside a bracket follow the line of the two nearest metrics within a geometric step, and runs
       inside it are set half the resolution past the estimated flip on the side of the nearer end.
     - reports/cost.md (DFFHQNx1 4.65 to 4.98 runs a point, run 4d9303827d73; SDFHx1 3.80 to 5.12, run
       11f897726541), README section 5.1 (DFFHQx4 4.80 to 5.20, run 7d2e7931ae9e), tests/test_search.py,
       tests/test_predict.py
   * - V1
     - SI of SDFHx1 would spend the whole saving of the faster search: with SI in the sample, the latch,
       clock-gate and asynchronous kinds would take two-core CI to about 47 to 51 minutes.
     - medium
     - A kind not yet in the sample comes before more tables of a kind already there. The README gives the
       two-core CI time and counts the tables of the three kinds at the measured rates: they bring CI to about
       46.4 minutes against 45, so neither SI of SDFHx1 (12.3 minutes more) nor SE of ICGx2 (5.1) joins, and
       the wait at the end of each search round (207 s of the build) and the pulse-width search are named as
       the room still to win.
     - README section 5.3 (CI at c787173 in 26 min 31 s on two cores), SAMPLE_PARTS of the Makefile
   * - V2
     - The leakage method rule and its second source could not both be met: the at-rest figure moved with
       the tolerances, and the hold from the clocked-in state drifted or disagreed with it.
     - high
     - The spread is measured and written per state (aim 1 % or 1 pW). The second simulation is a transient
       on the full netlist started from the at-rest solution with every net set, and a second hold starts
       from the nets at the end of the state's clock-in run with the inputs static; both are held by the
       settled rule of W1 and X1 and judged as X2 gives. Each must keep the stored level, and a settled
       hold's dissipated power must lie within 5 % or 10 pW of the written leakage. A state that misses
       leaves its cell's leakage and internal power out and stands in signoff/pending with its error.
     - ``make check-leakage`` on the CI sample (reports/leakage-sample.md) and the leakage gate of
       ``make check-library`` on every state of each cell and corner that make builds
       (reports/library-leakage.md: all five pass),
       tests/test_leakage.py (the bound just past 5 % and 10 pW in both directions, a flipped output or gate
       net fails)
   * - V3
     - A first bracket of 1 ps could not reach 6 runs a point: with an exact prediction the landed search
       cost 5.0 to 7.8 runs at an interior point and 18 to 20 at a corner point.
     - medium
     - The first bracket of a predicted point is the spread of its predictions, and half the resolution
       on each side of a lone close prediction, never narrower than the 0.1 ps convergence width. A bracket
       within twice the resolution is closed by one run, and an exact start closes with its own two runs.
     - tests/test_predict.py (the spread never below the resolution, rough points wait for close ones),
       tests/test_search.py (an exact start closes in two runs, a bracket of 0.2 ps in one more), the runs
       a point of reports/cost.md
   * - V5
     - Keying the cache by a rerun's options would defeat the lookup, since the rerun options are known only
       after the default run stalls, and keying by the whole rule would miss the whole cache at each change
       of the rule.
     - medium
     - The key stays the first deck's hash. Each record stores the option that produced it (the default or a
       rerun option of the rule), and a record whose option has left the rule is removed when read, so its
       deck runs again. A record written before the option was stored is read by the rerun entry of its
       results, which every rerun has carried.
     - tests/test_runner.py (a rerun record read back without a run, a record whose option left the rule
       run again and stored with its new option, garbled records run again)
   * - W1
     - A long leakage hold was judged settled by its supply power: SDFHx1's CLK & D & !SI & !SE & !QN and
       CLK & D & SI & !SE & !QN read 187 pW after 10,000 settling windows while nets still moved, so the
       check left SDFHx1's right leakage (165.9 and 166.7 pW) out of the library.
     - high
     - Each hold is a transient of the full netlist whose step may grow, paused at 0.1 us and at each decade
       after it, and ends at its first settled decade: its device power moved within 1 % or 2 pW and no
       watched net (one of each group joined by resistors, and the output) moved more than 5 mV. The power
       from the supply currents decides nothing, in the check or in the characterisation's held fallback.
     - tests/test_leakage.py (a series flat in supply power while nets move and one at a power dip while
       nets move are not settled, a settled series, each bound just past in both directions, the held deck
       on ngspice picking the largest move with its nets in either order), the leakage gate of
       ``make check-library`` (reports/library-leakage.md: every state of DFFHQNx1, DFFHQx4 and SDFHx1 at
       tt passes, check runs 772af84a5f2b, 9728329376bc and 28efc482e38d; SDFHx1 is built whole again,
       run fec9b8599fcc)
   * - W2
     - A larger drive stopped in its edge deck: DFFHQNx2 at tt on its own axes stopped at 40 ps and 23.04 fF
       ("timestep too small" at 1.00165 ns, node n_4_7) with every rerun option, and long leakage holds of
       DFFHQNx1 at ff and ss, SDFHx1 and DFFHQx4 stopped the same way at n_m0_g or crept.
     - high
     - Three causes were read off the failing runs at their time and node, and each is handled in every
       deck (README, section 3). A PWL corner printed to 12 digits lay 1e-21 s past the end of a run of
       steps, so ngspice took a step of that length, at which no Newton iteration converged. Every deck time
       now lies on a 1 fs grid and every largest step on a 10 fs grid. The kit's 10 micro-ohm resistors left
       KLU's solution too coarse (34 Newton iterations a time point in DFFHQx4's holds), and they are written
       as zero-volt sources in both netlist paths. Leakage decks crossed their clock-in edges with a step of
       one settling window and stopped after a latch flip. The clock-in now uses the edge decks' step, and
       every hold starts from static inputs. The per-deck switch of integration order and the pulse decks'
       finer rerun went. A deck that stops with every option names its point, what it runs and each option
       with its own log.
     - ``make drives`` (reports/drives.md: DFFHQNx1 to x3, DFFHQx4 and SDFHx1 to x4 built at tt with no
       rerun, and each family's hold settled at every corner built), the rebuilt check of signoff against
       the library built at 1335d5c (README, section 5), tests/test_deck.py (the grid, the corner that
       stopped), tests/test_netlist.py (a resistor just past 1 milli-ohm), tests/test_runner.py (a deck that
       ngspice stops, named with every option and its logs)
   * - W3
     - A --build or --out that could not be written ended in a Python traceback, a bad --out only after
       every run, and -j 0 started a worker for every core of the machine on a process held to one core.
     - medium
     - The build and output folders are made and written to before any run, and one that cannot be written
       is refused with a one-line message and exit 2, in the model commands and in the checks. Workers are
       counted from the cores that the process may use (os.sched_getaffinity); -j 0 means those cores and a
       negative count is refused.
     - tests/test_cli.py (a --build and an --out under a file refused before any run, a negative -j),
       tests/test_runner.py (workers from the cores allowed, a folder under a file, a folder that refuses
       files)
   * - W4
     - CI relied on Debian packages that it did not install: make comes from Debian's packages on this
       image, and .ci/run said that no tool comes from apt.
     - low
     - .ci/run fetches the package lists once and installs make, coreutils and grep with apt-get before it
       checks the tools on PATH; README section 2 names them.
     - the packages stage of .ci/run in CI, README section 2
   * - X1
     - A hold judged over its last decade had no limit that ends: SDFHx1's state needed about 200 us, about
       an hour a state at the fixed-window rate, and a count of decades ends only at ngspice's stop time.
     - medium
     - A hold ends at its first settled decade, and ngspice ends it at a count of time points (its stop
       after breakpoint), never by seconds. The count was 10,000 while the holds ran on KLU, where SDFHx1's
       slowest hold settled at 100 us after 7,236 points. On ngspice's sparse solver (Y1) every hold of the
       library settles within 58 points and a hold run out to its 10 ms stop takes 69 (84 to 139 points a
       second), so the count is 1,000. A hold that ends by its count is unsettled.
     - README section 5.5 (the rates, the count and the cost of CI's leakage stage), tests/test_leakage.py (a
       hold that reaches its count unsettled ends no decade and is a miss, the held deck on ngspice ended by
       a short count, a hold that ended for no reason the rule gives fails)
   * - X2
     - A rest solution written 11 pW low would have passed: the hold from rest, read at a fixed count, moves
       under 2 pW, while the hold from the clocked-in state ended unsettled and decided nothing.
     - high
     - Both holds take the settled rule, and since Y1 a state passes only when both settle within 5 % or
       10 pW of the written value and keep the stored level. A hold that ends unsettled is a miss with its
       measured drift, and a hold that stops or loses the level is a miss.
     - tests/test_leakage.py (each hold judged, with the miss in either hold; an unsettled hold fails in
       either order; a failed hold is a miss beside a passing one), reports/library-leakage.md
   * - X4
     - The every-drive proof, built with --parts arc,capacitance at tt into the library's output folder,
       would have run no leakage hold and overwritten the whole tt models, to be judged by the gates as cells
       missing every constraint and leakage table.
     - medium
     - ``make drives`` builds every drive under build/drives with its own models and Liberty, and holds one
       state of each family at each corner that make builds by the leakage check's settled rule. The
       library's lists in the Makefile (CELLS, TT_CELLS), which the gates and sign-off read, do not take the
       drives.
     - ``make drives`` (reports/drives.md), tests/test_drives.py (the drives read from the kit, the held
       states named in the functions, the transition that sets max_capacitance in either order and just past
       the end of the slew axis)
   * - Y1
     - A leakage state passed on its hold from rest alone. That hold starts at the written solution, so it
       settles at the written value within its first decade, while DFFHQNx1's three CLK-high states at ff
       ran out 10,000 time points from their clocked-in nets at 59 to 144 us with nets still moving up to
       111 mV.
     - high
     - A state passes only when both holds settle within 5 % or 10 pW of the written value and keep the
       stored level; the hold from the clocked-in nets is the independent one. Its step was limited by
       Newton on KLU, which failed the branch current of a zero-volt source standing for a 10 micro-ohm
       resistor once the step passed about 13 ns, so the step sawed between 1.6 and 13 ns. The holds run on
       ngspice's sparse solver, where every hold of the library settles within 58 time points, and the
       count is 1,000. A state whose clocked-in hold ends unsettled is a miss with its drift.
     - tests/test_leakage.py (one unsettled hold fails in either order and by count or stop, both settled
       with one just past the bound fail in either order, both within it pass, the held deck on the sparse
       solver), reports/library-leakage.md (check runs cc3aa88116ac, 4aac77cac6c4,
       4c761ffba455, 147251a26107 and b20ac3439733), README sections 3 (the hazard) and 5.5 (the count
       and the cost of CI's leakage stage)
   * - Y2
     - Gates passed where they judged nothing: a gate that judged no item of a part that the model holds
       said "nothing to judge", ``make drives`` passed a proof hold that ended unsettled by its count, an
       arc: row passed with any text after its key, and the test of the start order of rough points passed
       with the order reversed.
     - high
     - A gate that judges no item of a held part gives the failing verdict "judged nothing", apart from a
       part that the model leaves out ("part left out"), which its own row in reports/library.md decides. An
       unsettled proof hold fails ``make drives``. An arc: row must name its check run (12 hexadecimal
       characters) and its measured error with a unit, and the reader refuses one that lacks either.
     - tests/test_qa_library.py (judged nothing in each of the five gates, part left out, a left-out row
       without its run or error), tests/test_parts.py (the sample commands fail on a held part with nothing
       judged), tests/test_drives.py (a hold ended by its count or stop fails), tests/test_qa_constraints.py
       (rows with and without their run or error), tests/test_predict.py (rough starts with unequal counts
       of converged neighbours, in both orders)
   * - Y3
     - Bilinear interpolation missed by 2.22 ps in the last interval: at seed 1225 SDFHx1's SE hold_rising
       rise_constraint at 235.6 ps and 262 ps is written -8.14 ps, and the governing complement flips at
       -10.36 ps, while every grid point around it is exact within 0.1 ps.
     - medium
     - The draw is run as a second score beside CI's fixed seed (``make check-constraints-1225``). The table
       stays in the model and leaves the written Liberty under its arc: row with its error and run. The
       refinement of last intervals stands as plan:constraints:last-intervals.
     - reports/constraints-seed-1225.md (check run 9e210f3edd10 on characterisation run cc804ba41cf1),
       signoff/pending, lib/tt/SDFHx1_ASAP7_75t_R.lib
   * - Y5
     - A stopped build ended in a traceback of 29 to 47 lines, a wrong-case name was offered unrelated cells,
       the asynchronous family was pointed to DFFHQN without saying that its kind is not built, and README
       section 1 omitted ``make setup`` and the comparison with the kit's tables.
     - low
     - An interrupt ends a command with one line and status 130, a run or cache folder removed during a
       build with one line and status 2, both keeping every finished record. A name that matches a kit cell
       apart from case is refused with that cell named first. A family of a kind not built says so and names
       its plan: row. README section 1 lists ``make setup`` and the delays against the kit's tables at each
       corner with the sign-off run.
     - tests/test_stop.py (an interrupted build and a removed run folder in a subprocess, each resuming to
       the uninterrupted model), tests/test_kit.py (case-only names in both orders), tests/test_plan.py (the
       kinds not built and their rows, which must stand in signoff/pending)
   * - Z5
     - A table left out of the Liberty was still expected by the Verilog, which built $setuphold from the
       model, and removing it from the model would fail the searches check.
     - medium
     - The liberty and verilog commands read the open-items list and leave out each table that an arc: row
       names, keyed as the constraint gate keys it. The table stays in the model. The Verilog writes $setup
       alone for an edge whose hold is listed and $hold alone for one whose setup is listed. A row that names
       no table of a model that holds its part fails.
     - tests/test_liberty.py, tests/test_verilog.py and tests/test_listed.py (rise or fall listed, a group
       whose tables are all listed, $setup and $hold alone in both orders, a stale row and a missing list
       fail), build/verilog/SDFHx1_ASAP7_75t_R.v
   * - D1
     - The README named no load for the setup and hold searches and called the Verilog specify block
       nominal, though it holds the last corner written.
     - low
     - Both are now stated in the README.
     - README sections 1 and 3
