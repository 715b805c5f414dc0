Design review
=============

The plan of nesa had one round of design review before it was built. Three
reviewers, who had the requirements and the plan, each hunted one kind of
failure: ordinary operation, limits and errors, and budgets. Nothing was
simulated in that round. The table keeps each finding with
its fix and the test or run that covers it. A finding whose fix belongs to a
part not built yet is marked open, with that part named; the part stands on
``signoff/pending``.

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
       pass-NMOS case in ``tests/cases`` fails naming its net. Open for the kit
       cells, which are not built yet.
   * - R2
     - einvn_4 enable: ``.ic`` is fixed when the deck loads and ``alter`` cannot
       move it, so one enable edge never crosses.
     - high
     - A pull to the other rail, switched by an alterable PWL control and
       released before the enabling edge.
     - Open: the enable deck comes with einv_own and the kit three-state cells.
   * - R3
     - einv_own enable from a DC point leaves the P(A)–P(EN_B) node at 1.8 V,
       where in use it sits near \|Vtp\|.
     - medium
     - Every run carries a history: the opposite edge first in the same side
       state, then the measured edge.
     - Arc deck: unit test that the related pin's PWL has the history edge
       before each measured edge; signoff arcs on the OAI21 tables. Open for
       enable runs (enable deck).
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
     - Models loaded file by file, ``ng_nomodcheck``, one thread; whole
       (cell, deck kind) units dealt to workers; screening at five points and
       full grids only for the slowest state of each stack class.
     - The wall time of ``.ci/run`` on two workers, which it prints. The full
       sample of fourteen cells is open (issue 3 and the kit cells).
   * - R6
     - einvp_8 enable fall in the shipped last slew interval (0.6507 to
       1.5 ns): linear interpolation misses by about 5 times the bound.
     - high
     - The last slew interval gains its thirds; every interval whose measured
       midpoint misses half the bound gains its midpoint.
     - signoff arcs between grid points on the OAI21 tables. The midpoints in
       ``nesa verify`` are open (issue 3).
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
     - The ``[[fault]]`` of ``signoff/nesa.toml``, which must fail the arcs item
       of that arc. The bridge fault is open (issue 3).
   * - R9
     - einvn_4 at a light load: OpenSTA adds the driver's own Z capacitance to
       the index_2 load, so a path can read about 50 % slow.
     - medium
     - Cload = index_2 as signoff simulates it; the header states the
       convention; the pessimism is measured on a timed path.
     - Open: timed paths and the three-state cells.
   * - R10
     - A conditional arc per state makes the committed Liberty about 1.9 MB at
       tt.
     - medium
     - Conditional arcs per stack class; only the CI sample is committed;
       ``[[rebuilt]]`` names exactly those files.
     - The size of ``lib/``, which ``.ci/run`` prints.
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
     - The Makefile's merge target. The diff test on einvp_8 is open (diff).
