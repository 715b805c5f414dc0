Design review
=============

The plan of nesa had one round of design review before it was built. Three
reviewers, who had the requirements and the plan, each hunted one kind of
failure: ordinary operation, limits and errors, and budgets. Nothing was
simulated in that round. The table keeps each finding with
its fix and the test or run that covers it. A finding whose fix belongs to a
part not built yet is marked open, with that part named; the part stands on
``signoff/pending``.

A second reading of the plan against the requirements reopened R9 and added
R13. A later reading of the changed parts (the three-state load rule,
``nesa verify`` and the cost of measurement) added R14 to R17. Rows B1 to B7
were found while building, by nesa's own runs. R23 and rows C1 to C4 came
from an independent run of main at commit a5a0c5f, with plain ngspice decks
written apart from ``decks/`` and a second simulation of power and of the
three-state load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - oai21_a with A1=1, A2=0, B1=0: the node between A1‖A2 and B1 is reached
       from VPWR only through N(A1), so a weak-level rule on every net stops
       discovery (10 of the 14 cells fail this way).
     - high
     - Level and strength are judged only on outputs and gate-driving nets, by
       the device that delivers the value. Stack-internal nodes carry no level.
     - Unit tests: oai21_a and oai21_b discover with no weak-level error, and a
       pass-NMOS case in ``tests/cases`` fails naming its net. The three
       named kit cells discover from the kit's SPICE with no weak-level error,
       and ``make check-all`` measures them (``nesa diff --discovered`` against
       the shipped tt Liberty: no mismatch).
   * - R2
     - einvn_4 enable: ``.ic`` is fixed when the deck loads and ``alter`` cannot
       move it, so one enable edge never crosses.
     - high
     - A pull to the other rail, switched by an alterable PWL control and
       released before the enabling edge.
     - ``decks/enable.sp`` with a 100 Ω behavioural pull whose controls are
       altered per run. Unit test ``enable runs pull the output to the far
       rail after an enable and a disable`` (einv_own and an active-low
       enable). Session test ``a session enable run of einv_own agrees with a
       plain ngspice deck``: one entry per rail at the lightest load, within
       0.12 ps. ``make check`` at commit 9215d70: every enable table of einv_own
       in ``nesa verify`` (no miss) and in signoff's arcs items, those held by
       ``tool:`` rows re-simulated by the held-item check.
   * - R3
     - einv_own enable from a DC point leaves the P(A)–P(EN_B) node at 1.8 V,
       where after an enable and a disable in the same state it sits near
       \|Vtp\|.
     - medium
     - Every run carries a history: the opposite edge first in the same side
       state, then the measured edge.
     - Arc deck: unit test that the related pin's PWL has the history edge
       before each measured edge; signoff arcs on the OAI21 tables. Enable
       deck: the unit test of R2, which checks that the measured enable
       follows an enable and a disable in the same side state.
   * - R4
     - A widened device in ``cells/oai21_b.spice`` hits a cache keyed by the
       deck's path, so the Liberty keeps old delays.
     - medium
     - The key is a SHA-256 over content: subcircuit text, model files, corner,
       run parameters, libngspice build and definitions version. Entries are
       written to a temporary file and renamed.
     - Unit tests: a copy of oai21_b with one W changed misses the cache; a
       partial temporary file is never read as an entry.
   * - R5
     - CI at tt on two cores estimated at 70–76 minutes against 60.
     - high
     - Models loaded file by file, ``ng_nomodcheck``, one thread; work units
       of one class each dealt to workers that keep their deck loaded;
       screening at five points and
       full grids only for the slowest states of each class; refinement checks
       only where a table predicts a miss (R14). CI characterises a fixed
       sample, the cells that ``signoff/nesa.toml`` lists.
     - The wall time of ``.ci/run`` on two workers, which it prints: 44 min 33 s
       for the sample oai21_a/b and bridge_g/h at commit 5ddb68b, 37 min 44 s
       at commit 630b400, and 30 min 47 s at commit bb06301, where work units
       of one class each brought ``nesa measure`` to 1,188 s (parallel
       efficiency 0.99) and the thread count of B3 brought the unit tests to
       21 s. With einv_own added to the sample, its three checks and three
       more faults, ``.ci/run`` took 33 min 25 s at commit 45cccfb
       (``nesa measure`` 1,249 s at parallel efficiency 0.98, signoff's faults
       268 s). With the kit cells mux2i_1 and o2bb2ai_1, ``nesa diff`` and the
       disable check at every slew, it took 47 min 13 s at commit 5f86480
       (``nesa measure`` 1,473 s for the own cells and 280 s for the kit cells,
       signoff's faults 366 s). Each ran on two cores of a machine that was running other
       simulations. cla_e alone takes 9,552 runs at about 0.31 s of CPU a run
       (``make lib`` at commit 8639917), some 25 minutes of the two workers on
       top of the sample's 31, so the CLA pair stays out of CI's sample and on
       ``signoff/pending``.
   * - R6
     - einvp_8 enable fall in the shipped last slew interval (0.6507 to
       1.5 ns): linear interpolation misses by about 5 times the bound.
     - high
     - The last slew interval gains its thirds; every interval whose measured
       midpoint misses half the bound gains its midpoint.
     - ``nesa verify`` simulates the midpoint of every interval of both axes of
       every arc, at a random position on the other axis, beside four random
       points. On all six own cells (``make lib verify`` at commit 1feeb60),
       13,208 comparisons gave a worst error of 0.52 of the bound and no miss.
   * - R7
     - A table with 9 slews under a 7-point template reaches ``abc -liberty``,
       which asserts.
     - high
     - One ``lu_table_template`` per table shape, lengths equal.
     - Unit test over the writer's output. The Yosys mapping test is open
       (mapping).
   * - R8
     - A planted ``when`` inversion in src/arcs makes measure fail, and a failed
       build is no catch. A bridge with a device removed and rebuilt is a
       consistent cell that passes.
     - high
     - The when inversion is planted in the writer on oai21_a B1
       (``A1&!A2`` to ``A1&A2``), where the inverted state still sensitises
       with a clearly different delay, and only ``nesa lib`` is rebuilt from
       the stored measurements. Netlist faults have no build.
     - The two ``[[fault]]`` entries of ``signoff/nesa.toml``. In ``.ci/run``
       at commit 5ddb68b, the when inversion was caught by
       ``arcs:oai21_a/tt/delay/B1-Y@A1&A2~neg/fall`` (table 598.7 ps against
       515.2 ps from ngspice), and bridge_g without XNE, simulated against the
       clean Liberty, by ``arcs:bridge_g/tt/delay/E-Y/fall`` (Y never crosses
       from A=1 B=0 C=0 D=1). At commit 9215d70 three more faults are caught
       (``make check``): einv_own with its enable moved to the other polarity
       by ``arcs:einv_own/tt/delay/EN-Z~pos/rise``, the disable tables' rise
       and fall exchanged by the disable check, and one enable table scaled by
       1.3 by the held-item check.
   * - R9
     - einvn_4 A to Z with 0.5 fF outside the cell. OpenSTA adds the written
       Z capacitance C_Z (4.68 fF in the kit's Liberty) and looks the delay up
       at index_2 = 5.18 fF, which the kit's entry means as 0.5 fF outside. A
       table simulated with index_2 outside the cell, as signoff places it,
       counts C_Z twice and so holds about ten times the real external load at
       that entry. The 25 % median and 10 % path bounds can hide this.
     - high
     - On a three-state output the external capacitor is index_2 − C_Z, with
       C_Z measured with the driver off. An output that never floats keeps
       index_2. Own three-state cells take a kit three-state cell's external
       loads plus their own C_Z as index_2. signoff's own placement stands as a
       ``tool:`` row on ``signoff/pending``, narrowed to the items it fails,
       and nesa's own checks stand in for those items (the held-item check of
       R15, ``nesa verify`` and a timed path with a lone three-state driver).
     - ``tests/cases/einvn_4_load.sp`` runs the kit's einvn_4 netlist, which
       holds transistors only, at tt with a 0.122474 ns slew. With 0.5 fF
       outside, cell_rise is 58.0 ps and cell_fall 22.2 ps (transitions 32.8
       and 18.4 ps). With 5.1797 fF outside they are 87.2 and 41.3 ps (56.4 and
       30.6 ps). The kit's entry at index_2 = 0.0051797 pF is 71.0 and 33.8 ps
       (45.1 and 23.1 ps). Every kit figure lies between the two runs. Against
       the kit, the 0.5 fF run is 18 to 34 % lower and the 5.18 fF run 22 to
       32 % higher. ``tests/cases/einvn_4_cz.sp`` gives C_Z = 6.05 fF with A
       low and 5.14 fF with A high, against 4.68 fF in the kit.
       einv_own at commit 9215d70 (``make check``): C_Z 0.512 fF, index_2 the
       external loads of sky130_fd_sc_hd__einvp_1 plus that C_Z. The
       lone-driver check times einv_own driving 0.5 fF in OpenSTA on the
       merged library: 103.1 and 48.2 ps against 103.8 and 48.4 ps from
       ngspice. The twelve signoff items that miss by signoff's placement
       stand on ``signoff/pending`` as ``tool:`` rows, and the held-item check
       reproduces each of signoff's figures with index_2 outside and each
       table with index_2 − C_Z outside.
   * - R10
     - A conditional arc per state makes the committed Liberty about 1.9 MB at
       tt.
     - medium
     - Conditional arcs per stack class, and stack classes whose states agree
       within a quarter of the bound merge; only the CI sample is committed;
       ``[[rebuilt]]`` names exactly those files.
     - The size of ``lib/``, which ``.ci/run`` prints: 792 KiB for oai21_a/b
       and bridge_g/h. The whole own library is 1.6 MB, of which cla_e and
       cla_f are 375 and 417 KB (``make lib`` at commit 1feeb60).
   * - R11
     - At eight workers, static shards make every worker load every deck.
     - medium
     - Whole (cell, deck kind) units are dealt, largest first.
     - The summary of ``nesa measure``, which counts loads per deck.
   * - R12
     - einvp_8's ``three_state : "(TE')"`` uses the postfix operator; the merged
       library inside ``build/lib/tt/`` would fall in signoff's glob.
     - low
     - The merged library is ``build/lib/nesa__tt.lib``. ``diff`` reads
       Liberty's full expression syntax.
     - The Makefile's merge target. The diff unit test ``(TE') against !TE``
       reads the postfix form equal to ``!TE`` and unequal to ``TE``. ``nesa
       diff`` of the six kit cells that ``make lib`` builds against the shipped
       tt Liberty: 0 mismatches, einvp_8's ``"(!TE)"`` against the shipped
       ``"(TE')"`` included.
   * - R13
     - An arc whose true delay at an unseen point is 100 ps interpolates to
       108 ps. The first plan let a class of arcs take a bound of up to twice
       5 % given a measured reason such as curvature, so the arc would pass
       and ship.
     - high
     - There is no wider bound for any class. An arc that misses 5 % or 2 ps
       gains grid points, or its cell is left out of the library and listed by
       name with its error.
     - Unit test ``verify bound: 5 % or 2 ps, just inside and just past``: a
       case just past 5 % and one just past 2 ps fail, both signs, and the
       review's 108 ps against 100 ps fails. ``nesa verify`` has no other
       bound.
   * - R14
     - oai21_b B1 fall at 1.5 ns between 1.17 and 2.72 fF. Refining only for
       the slowest class (A1&!A2, 0.26 of its bound at the midpoint) adds no
       load point, while !A1&A2 and A1&A2 miss by 1.07 and 1.03 of their
       bounds. Faster classes have smaller bounds and often more curvature.
     - high
     - Every class predicts the error at its own midpoints and centres from
       second differences of its grid. Checks are run only where a prediction
       exceeds a quarter of the bound, and the union of the lines added serves
       every class of the arc.
     - Unit tests ``refinement: one curved class among flat ones adds its line
       for all``, ``refinement simulates only the midpoints predicted past
       the quarter bound`` and ``refinement checks land on the one curved
       interval``. ``make lib verify`` on the six own cells at commits 57cf165
       and 8639917: 13,208 comparisons at unseen points over every class, worst
       0.52 of the bound, no miss.
   * - R15
     - A ``tool:`` row on oai21_a B1 A1&A2 fall held a miss of +27.8 % (the
       table scaled by 1.3) and signoff still exited 0. ``nesa verify`` runs
       nesa's own deck, so it cannot see a fault in the C_Z subtraction or in
       the enable pull.
     - high
     - Every held item is simulated again in a plain deck written apart from
       ``decks/``. With index_2 outside it must reproduce signoff's figure
       within the bound, and with index_2 − C_Z it must match the table within
       5 % or 2 ps. CI fails otherwise.
     - The held-item check (``scripts/held_items.py``), run by ``make
       check`` after signoff. At commit 9215d70 it held twelve items of
       einv_own: with index_2 outside, each reproduced signoff's figure
       (worst +1.80 ps against 2.00 ps allowed), and with index_2 − C_Z each
       matched the table (worst +2.44 ps against 2.66 ps). The planted fault
       ``einv_enable_table_scaled`` (the enable ``cell_rise`` of when ``!A``
       scaled by 1.3) is caught by it in signoff's fault run.
   * - R16
     - A verify point that drives a refinement is run again next to the new
       grid line and passes. A merged class's representative passes where
       signoff, taking the slowest state the ``when`` allows, fails.
     - medium
     - ``nesa verify`` never adds grid points, and its points avoid grid lines
       and check points. Every member of a class is run at each point.
     - Unit tests ``verify points stay off the grid, with one in each last
       interval`` (every position at 0.15 to 0.4 or 0.6 to 0.85 of an interval
       on each random axis), ``verify never draws a refinement check location
       nor a grid point`` (20 seeds on a 7 × 6 grid), ``verify compares each
       group with its slowest allowed member`` (both orders) and ``verify fails
       a class whose slower member differs from its representative``. The
       first full run found such a miss (B2).
   * - R17
     - A budget of 1.5 runs per final table entry cannot be met on oai21_a.
       One check round on its 9 × 7 grid for each of the three refined arcs
       already makes 1.71.
     - medium
     - The budget is 2.0 runs per entry. ``nesa measure`` prints the runs per
       entry, the total runs per cell and the parallel efficiency, and the CI
       sample is a fixed list of cells. Work units hold one class each, so one
       cell spreads over every worker. Members that agree within a quarter of
       the bound run one full grid, and a refinement check runs only the
       members that hold a table's value at the grid points it interpolates
       from.
     - ``doc/bench.rst`` at commit f164509: oai21_a at two workers took 1.62
       runs an entry with a parallel efficiency of 0.96 to 0.97, and 0.437 of
       the wall time of one worker. ``make lib`` at commit 8639917: bridge_g
       1.89, bridge_h 1.64, cla_e 1.90, oai21_a 1.62 and oai21_b 1.64 runs an
       entry; cla_f (2.25) misses the budget and stands on
       ``signoff/pending``. sky130_fd_sc_hd__a222oi_1 at commit 57cf165: 1.81
       runs an entry, 944 s at two workers (``doc/bench.rst``). Unit test
       ``run figures against a hand count``.
   * - B1
     - The group without ``when`` took its transition from the class with the
       largest delay. That transition jumps wherever two classes' delays cross,
       and refinement chased the jump: at commit ce1318e, ``nesa measure
       cells/bridge_g.spice --corner tt`` added 29 lines to bridge_g's A arc in
       three rounds and still left misses, nearly all in the default
       ``fall_transition``.
     - high
     - Every delay and transition table takes the largest value over the
       states its group stands for, each on its own. Internal power stays with
       the class of the largest delay.
     - Unit test ``default and conditional timing groups`` (the default
       transition is the largest class transition where the classes cross).
       With the change, the A arc of bridge_g gains 5 lines in one round.
   * - B2
     - Only the members with the largest screened delay ran the full grid, but
       the tables take the largest transition. ``nesa verify`` at commit
       6e5e573 found cla_f G2 ``fall_transition`` 12 % low at
       0.0202 ns and 0.75 fF, in state C0&G0&G1&!P0&!P1&!P2, which has the
       widest transition there with a smaller delay.
     - high
     - A member with the largest screened transition at some point runs the
       full grid too, where it passes the members already taken by more than
       a quarter of the bound.
     - Unit tests ``screening picks the larger of unequal delays in either
       order`` (a faster member with the wider transition, both orders) and
       ``members that agree within a quarter of the bound run one full grid``,
       and ``nesa verify`` on all six own cells at commits 1feeb60 and
       8639917: no miss.
   * - B3
     - The plain ``ngspice -b`` decks of the session tests set no thread
       count. Two of them at once on two cores took 7 min 28 s, against 15 s
       with each pinned to a core of its own, and CI spent 280 to 515 s on
       each.
     - medium
     - The decks in ``tests/cases`` set ``num_threads=1`` in a control
       section, as nesa's sessions do. The B1 deck prints the same delays and
       transitions to the last digit.
     - The two decks at once on two cores: 12.5 s. ``ctest`` on two cores at
       commit 57cf165: 117 tests in 15 s.
   * - B4
     - nesa's C_Z is larger than the kit's on sky130_fd_sc_hd__einvn_4 (5.848
       against 4.68 fF) and einvp_8 (11.70 against 9.484 fF), so the first
       shipped index_2 of einvn_4 (5.1797 fF) and the first two of einvp_8
       (9.9843 and 11.0101 fF) lie below it, and ``nesa measure`` at commit
       5f86480 stopped on both cells. A negative capacitor outside the cell
       cannot stand in: a plain deck of einvn_4 with −0.668 fF outside stops
       with "Timestep too small" at 16.7 ps, before any edge, and nesa's own
       enable run at that load made no progress past 83.6 ps.
     - high
     - The shipped index_2 is kept. No net on the output holds less than C_Z,
       so C_Z itself is run with nothing outside, and each row's entries below
       it are written on the straight line through its values at C_Z and at
       the next run load. ``nesa verify`` draws its loads at or above C_Z. The
       pin runs of such a cell place the kit's first external load outside.
       The held-item check takes an item below C_Z from two plain runs, at C_Z
       and at the next load, on the same line.
     - Unit tests ``the load rule on einvn_4's shipped index_2`` (with the
       kit's C_Z the first entry leaves 0.4997 fF outside; with 5.848 fF it is
       extrapolated and C_Z is run), ``entries below the first load lie on the
       line through the first two`` (hand values on a table whose corners all
       differ, and refusals) and ``verify draws loads at or above C_Z only``.
       ``nesa measure`` of the three kit three-state cells, then ``nesa
       verify``: 20,688 comparisons over the whole library with no miss. The
       lone-driver check of einvn_4 with 0.5 fF outside: OpenSTA 57.81 and
       22.04 ps against ngspice 58.00 and 22.16 ps.
   * - R19
     - A four-bit adder mapped with ``abc -liberty`` on the own cells with
       inv_1, nand2_1 and nor2_1: Yosys 0.69's ABC skips einv_own as
       three-state and, with no buffer, stops ("ABC failed with status B").
       With oai21_a alone it stops with "Library with only 1 cell classes
       cannot be used". ABC also prints "The network is combinational" for
       every combinational design, so a rule that any warning fails would
       always fail.
     - high
     - The kit's buf_1, inv_1, nand2_1 and nor2_1 are characterised beside the
       other cells and sit in CI's sample. The mapping check names ABC's one
       line with its reason and fails on every other warning, on a cell that
       is not in the library or a generic gate left, on a proof that fails or
       does not finish, and on any OpenSTA warning or error. Yosys keeps its
       temporary files, the Liberty cache of ABC included, under the check's
       own output folder.
     - ``make mapping-check`` in ``make check`` (``scripts/mapping_check.py``,
       ``sta/designs/alu4.v``, ``sta/mapping.tcl``). On CI's sample library
       ABC chose 58 cells (19 nor2_1, 15 inv_1, 15 nand2_1, 7 oai21_a, 2
       mux2i_1), area 238.979; the SAT proof over the miter holds and OpenSTA
       reports the worst path, b[0] to zero through 12 cells, at 0.8036 ns.
       ``tests/scripts/test_mapping_check.py``: oai21_a alone fails with
       ABC's message, inv_1, nand2_1 and nor2_1 without a buffer fail with
       ABC's status, one nand2_1 changed to nor2_1 fails the proof, a warning
       line fails, and a missing library or design fails naming it.
   * - R20
     - The SDF round trip under ``set_case_analysis``: oai21_a B1 with A1 and
       A2 at 1 into inv_1 times 0.093808 ns, but ``write_sdf`` puts the
       default arc's IOPATH without COND after the conditional ones, and
       ``read_sdf`` applies it to every arc of B1 to Y, so the path reads
       0.106375 ns (+13.4 %).
     - high
     - The round trip runs in an OpenSTA session without case analysis, with
       ``write_sdf -digits 6``, and every path delay must come back within the
       last digit written.
     - The SDF step of ``make timed-paths``: for every design, each path
       edge is reported before and after ``read_sdf``, with no warning and no
       arc moved by more than 0.000001 ns.
   * - R21
     - The structural chain through cla_f in CI: cla_f is outside CI's
       sample, so OpenSTA cannot link the chain there, and adding it would
       cost some 28 minutes of CI's two workers.
     - high
     - CI's chain runs through cells of the sample (oai21_b, bridge_g,
       bridge_h and einv_own into inv_1, ``sta/designs/chain.v``). The chain
       through oai21_a, cla_f and cla_e into nand2_1
       (``sta/designs/chain_cla.v``) runs in ``make check-all`` against the
       same 10 %, and the own:ci:cla_f row names it.
     - ``make timed-paths`` and ``make timed-paths-all`` (``doc/paths.rst``).
   * - R22
     - A three-state driver with one gate load as the guard of the load rule:
       einv_own into inv_1 (2.30 + 0.51 fF on the net), with C_Z counted twice
       or not at all, moves the rising path by about 8 % and the falling one
       by 7 %, both inside the 10 % path bound.
     - medium
     - The lone-driver checks at 0.5 fF outside (einv_own and einvn_4), held
       to 5 % or 2 ps, stay the guard. The paths of einv_own and einvn_4 into
       inv_1 are timed for coverage.
     - ``make lone-driver-check``; ``make timed-paths`` (einv_own into inv_1
       +3.17 % and +1.34 %, einvn_4 into inv_1 −0.11 % and +1.77 %).
   * - B5
     - The falling start of b[0] to zero in alu4 as ABC maps it on CI's
       sample library (``make timed-paths`` at commit 495d4e3) is false in
       simulation: at every vector of the other inputs that moves every cell of
       the path, a side input (``_109_/B``) moves a stage's output on its own,
       and zero falls along a shorter path at 0.518 ns, while OpenSTA times the
       listed path at 0.771 ns (+49 %).
     - high
     - Where a side input moves a stage's output on its own on an edge, the
       check compares ngspice with OpenSTA's earliest arrival at the end under
       the same case (its min path), prints the listed path's arrival beside
       it, and holds it to the same 10 %. The paths and edges stay as listed.
     - ``make timed-paths`` at 495d4e3: b[0] to zero, falling start, 0.5275
       ns against 0.5181 ns (+1.82 %); on the whole library's mapping
       (``doc/paths.rst``) +1.86 %. Test ``reconvergent fall takes the earliest
       arrival`` (``tests/cases/reconvergent.v``), where both NOR inputs rise
       within 3 ps and the check reports the miss that simultaneous switching
       causes (+15 %), because the tables hold one switching input.
   * - B6
     - OpenSTA 3.1.0 under case analysis skips the timing edges that the case
       disables in its path search, but still merges their slews into the pins
       they drive: edges from constant pins, ``when`` edges whose condition is
       false, and the default edge beside the true one. bridge_h in the chain
       passed 0.289 ns, its worst slew over all states, where ngspice shows
       0.147 ns, and the chain's falling start missed by 12 %.
     - high
     - The timed-path Tcl disables with ``set_disable_timing`` every edge that
       OpenSTA reports as disabled by the constants while it times a path, and
       restores them afterwards.
     - ``make timed-paths``: the chain within 1.1 % on both edges.
   * - R23
     - A disable run took its step limit from the input ramp
       ((ramp + 0.02 ns) / 50, so 50 ps at a slew of 1.5 ns). einv_own's
       1 to Z table at commit a5a0c5f held 197.3, 229.4 and 270.0 ps at
       slews of 0.934, 1.217 and 1.5 ns, where a plain deck with a 1 ps step
       gives 190.8, 225.3 and 258.4 ps (+11.58 ps at 1.5 ns, 0.90 of the
       bound). ``nesa verify`` runs the same deck and step, and the disable
       check compared only the middle slew, so neither saw it. A step taken
       from the current's 90 % to 10 % fall alone is not enough: at 1.5 ns
       the 0 to Z current falls over 1.11 ns, which allows a 111 ps step, and
       such a run gives 8.19 ps against 6.47 ps.
     - medium
     - A disable run's step limit is at most the larger of 1 ps and a
       twentieth of the delay, and the fall holds at least 10 time points; a
       run that misses either is rerun finer. The disable check compares every
       slew of each disable table at the first load.
     - Unit test ``a disable run is rerun finer past the delay and fall
       limits`` (cases at and just past each limit, both limits in either
       order). The disable check test ``SlowestSlew``: the table of commit
       a5a0c5f (``tests/cases/einv_own_a5a0c5f.lib``) uses 0.90 of the bound
       at 1.5 ns, the committed table under 0.4. After the change, einv_own's
       1 to Z table holds 190.77, 225.44 and 258.40 ps at the three slews,
       and ``scripts/disable_check.py`` on it passes 40 comparisons at every
       slew, the worst using 0.13 of the bound.
   * - C1
     - Discovery of sky130_fd_sc_hd__xor3_1/2/4, xnor3_1/2/4, fah_1, fahcin_1
       and fahcon_1 stopped with "has feedback through nets …; sequential
       cells are out of scope", but the shipped Liberty holds them as
       combinational cells. Their transmission gates pass a signal, not a
       supply, and join stages into components that drive their own gates,
       which levelising by component does not handle.
     - medium
     - Discovery finds the devices that pass a signal (neither channel end is
       a rail or a net joined to a rail without crossing another stage's
       output). Where cutting them leaves no loop, the cell is refused as a
       pass-transistor stage, naming each device with its gate and channel
       nets; a loop that remains is feedback, as before. The cells stay on
       ``signoff/pending`` with the new wording.
     - Unit tests ``A pass-transistor stage is refused by its devices, not as
       feedback`` (``tests/cases/tg_xor2.spice`` against ``tg_latch.spice``
       and ``latch.spice``), ``Devices that pass a signal rather than a
       supply`` and ``Kit pass-transistor cells are refused by their
       devices`` (the nine kit cells). The missing and garbled netlist tests
       still fail as before.
   * - C2
     - The Liberty header said internal power is the charge drawn from VPWR,
       but the measurement draws from VPWR and VPB, as the measurement guide
       says. On oai21_a's A1 edge about 2 fJ flows through VPB.
     - low
     - The header names both supplies.
     - Unit test ``written library reads back whole`` (the header line), and
       the session test of the plain energy deck
       ``tests/cases/oai21_a_b1_energy.sp``, which integrates VPWR and VPB.
   * - C3
     - einv_own's EN to Z ``internal_power`` was not monotone in load (one
       rise_power row read 2.104, 2.033, 2.200 fJ) and fall_power changed
       sign. A plain deck (``tests/decks/enable_power.sp``) gave 2.035 fJ
       against the table's 2.200 fJ at 0.01 ns and 14.87 fF, and −0.158 fJ
       against +0.075 fJ at 0.0231 ns and 77.4 fF. The figure is a few fJ left
       after some 250 fJ of load charge is taken off, and at ``reltol=1e-3``
       the supply charge moved by about 0.1 % with the time steps. The window
       could also end before the output reached its rail, while a full
       C · VDD² was still taken off.
     - medium
     - The enable deck runs with ``reltol=1e-5`` and ``chgtol=1e-16``; every
       run subtracts the charge the load holds at the end of the window, not
       a full C · VDD². A rule that repeated a run until its output stopped
       within 0.1 % of VDD of the rail was tried and dropped: cla_f states
       whose OUT holds 1.798 V, or still drifts by 6.8 mV over the last
       quarter of the window, failed ``make lib`` with it.
     - ``tests/scripts/test_enable_power.py``: ``scripts/enable_power.py``
       compares the two entries with the plain deck within 5 % or 0.05 fJ
       (the table of commit a5a0c5f in ``tests/cases`` misses both, the
       committed table passes), with bound, arithmetic and refusal tests.
   * - C4
     - ``src/spice/deck.h`` and ``src/netlist/model_bins.cpp`` included
       ``char/corner.h``, so the two lowest rooms reached up into ``char/``.
     - low
     - The corner (model files, supply, temperature and kit paths) lives in
       ``src/pdk/``, below every room that uses it, with no change of
       behaviour.
     - ``nesa measure cells/oai21_a.spice --corner tt`` built at commit
       a5a0c5f, then built again from a5a0c5f with only the move applied,
       into the same folder: the second run took all 1,217 runs from the
       cache and wrote a measurement equal byte for byte.
   * - B7
     - einvp_8 lay 31.01 % from the kit's tables at the median, while
       signoff pooled ten kit cells at 16.6 % and passed.
     - high
     - Each kit cell held to 25 % alone; einvp_8 left out and listed.
     - ``make kit-median-all``; ``test_kit_medians.py``.
