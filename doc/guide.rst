User guide
==========

nesa characterises a static CMOS cell from its transistor netlist alone. You
give it a sky130 ``.subckt``; it finds the cell's function and timing arcs by
switch-level analysis, measures every arc in ngspice through libngspice, and
writes NLDM Liberty that OpenSTA and Yosys read. The measurement definitions
are in ``doc/measurement.rst``.

Building
--------

``make`` installs the missing Debian packages, builds ``build/nesa`` with CMake
and characterises every cell in ``cells/`` and the kit cells that the
Makefile's ``KIT_CELLS`` names (sky130_fd_sc_hd__a222oi_1, mux2i_1,
o2bb2ai_1, the three-state ebufn_2, einvn_4 and einvp_8, and inv_1, buf_1,
nand2_1 and nor2_1 for the mapping check, from the kit's own SPICE) at tt into ``build/lib/tt`` and the
merged ``build/lib/nesa__tt.lib``. A cell left out of the library (see
Sign-off) is written to ``build/left_out/tt`` instead. Set ``JOBS`` to limit
the number of ngspice workers and ``PDK_ROOT`` if the kit is not under
``/opt/pdk``.

.. list-table::
   :header-rows: 1

   * - Command
     - Cells
     - Does
   * - ``make check``
     - CI's fixed sample, the cells that ``signoff/nesa.toml`` lists
     - unit tests, then characterisation under ``build/ci``, ``nesa verify``,
       ``nesa diff`` of the kit cells against the shipped Liberty, the
       disable, lone-driver, mapping and timed-path checks, ``signoff run
       signoff/nesa.toml``, the held-item check and the kit-median check
   * - ``make check-all``
     - every cell
     - the same under ``build``, with ``signoff run signoff/nesa_all.toml``
   * - ``make doc``
     - every cell
     - writes the reports of ``doc/`` from the netlists and from the last
       ``make check-all``
   * - ``make doc-kit``
     - the kit cells
     - writes ``doc/errors_kit.rst`` from the reference table of the last
       ``make check-all``

The sample leaves out cla_e, cla_f and the kit's a222oi_1, einvp_8, ebufn_2
and o2bb2ai_1 (``.ci/run`` at commit c216791 took 54 minutes 44 seconds with
the last two in the sample, before the mapping and timed-path checks). cla_e alone
needs 9,552 ngspice runs (``make lib`` at commit 8639917) at about 0.31 s of
CPU a run, some 25 minutes of CI's two workers on top of the sample's own 47
minutes (``.ci/run`` at commit 5f86480, with mux2i_1 and o2bb2ai_1), and cla_f
10,882. a222oi_1 needs
9,689 runs and 2,104 s of CPU in runs, some 18 minutes of two workers, and
einvp_8 1,137 runs and some 630 s, some 6 minutes. Each stands on
``signoff/pending`` until the measurement cost comes down.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``nesa discover NETLIST [--cell NAME] [--json]``
     - Reads the cell, evaluates every input vector at switch level and prints
       the pins, ``function``, ``three_state`` and each arc with its when
       classes and stack depths.
   * - ``nesa sensitise NETLIST --arc A:Y``
     - Prints every side state that sensitises the arcs from A to Y, one row
       per state and output edge, with each conducting series stack.
   * - ``nesa measure NETLIST... --corner tt [--jobs N]``
     - Runs the arc, capacitance and leakage decks, and the enable and
       disable decks of three-state outputs, and writes
       ``build/meas/tt/CELL.json``.
   * - ``nesa lib --corner tt --out DIR [--leave-out CELL --left-out DIR2]``
     - Writes one Liberty file per measured cell, ``DIR/CELL.lib``. A cell
       named by ``--leave-out`` (repeatable) is written to ``DIR2`` instead,
       and its older file in ``DIR`` is removed.
   * - ``nesa merge --corner tt``
     - Joins the per-cell files into ``build/lib/nesa__tt.lib``.
   * - ``nesa verify --corner tt [--jobs N]``
     - Compares every table of ``build/lib/tt`` with direct ngspice runs at
       unseen points and writes ``build/verify/tt/errors.csv``; exits with
       status 1 on any miss of 5 % or 2 ps.
   * - ``nesa diff LEFT RIGHT [--cell NAME] [--discovered]``
     - Compares the pins, ``function``, ``three_state`` and timing arcs of
       two Liberty files or folders, or of a discovered netlist and a Liberty,
       and prints one line per mismatch; exits with status 1 on any.

A netlist file holds one ``.subckt``, or several with ``--cell`` naming one.
Kit cells are read where the kit lies, for example
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --cell sky130_fd_sc_hd__mux2i_1``.
Errors (a floating gate, a fight, a weak output level, feedback, a
pass-transistor stage, an unknown element, a size outside the model bins, a
garbled line) end the command with status 2 and a message that names the line,
device, net or vector. Devices of the kit's special models
(``sky130_fd_pr__special_nfet_*`` and ``special_pfet_*``) are read as NMOS
and PMOS, with the size bins of their own model files.

A pass-transistor stage is a set of devices that pass a signal rather than a
supply: neither end of their channel is a rail or a net that a chain of
devices joins to a rail without crossing another stage's output. Where such
devices join stages into components that drive their own gates, levelising by
component cannot order them, and discovery refuses the cell naming each
device and net (sky130_fd_sc_hd__xor3_1 and the full adders). A loop that
remains once those devices are cut is feedback, and the cell is refused as
sequential.

Discovering a cell
------------------

Sizes in a netlist are micrometres, because the sky130 models set
``scale=1u``: write ``w=0.65 l=0.15``, as the own cells do, or the kit's
``w=650000u``. The supply ports are VPWR and VPB (power and well), VGND and VNB
(ground and well); VDD and VSS are accepted, and ``--power``/``--ground``
override them. Inputs are the signal ports that touch only gates; outputs are
the signal ports on a channel.

.. code-block:: text

   $ build/nesa discover cells/oai21_a.spice
   cell     oai21_a (cells/oai21_a.spice)
   inputs   A1 A2 B1
   outputs  Y
   power    VPWR, well VPB
   ground   VGND, well VNB

   output  function           three_state
   Y       (!A1&!A2) | (!B1)  -

   arc Y <- A1  combinational  negative_unate  1 state, 1 class, depth 2 to 2
     class  when    state   rise  fall
     1      !A2&B1  !A2&B1  2     2
   ...
   arc Y <- B1  combinational  negative_unate  3 states, 3 classes, depth 1 to 2
     class  when    state   rise  fall
     1      A1&!A2  A1&!A2  1     2
     2      !A1&A2  !A1&A2  1     2
     3      A1&A2   A1&A2   1     2

The depth is the device count of the conducting series stack that carries the
output edge: the shortest conducting path from the output to the rail it moves
toward that holds a device whose gate changed. ``sensitise`` lists every such
path:

.. code-block:: text

   $ build/nesa sensitise cells/oai21_a.spice --arc B1:Y
   state   B1    Y     timing_type    timing_sense    when    depth  stack
   A1&!A2  fall  rise  combinational  negative_unate  A1&!A2  1      XP3
   A1&!A2  rise  fall  combinational  negative_unate  A1&!A2  2      XN1 XN3
   ...
   A1&A2   rise  fall  combinational  negative_unate  A1&A2   2      XN1 XN3
                                                              2      XN2 XN3

States of one arc are grouped into classes by their stack signature, the set
of conducting stacks of both output edges, by device. ``discover`` and
``sensitise`` print these stack classes; ``doc/stacks.rst`` lists them for
every own cell, with every stack of every state (``make doc`` writes it with
``scripts/stacks.py``). ``nesa measure`` then merges stack classes whose states
agree within a quarter of the bound at all five screening points, and each
resulting when class becomes a conditional timing group.

Measuring and writing Liberty
-----------------------------

``nesa measure`` cuts the runs of every arc into work units of one class each
and deals them to forked workers, largest first. A worker keeps its deck loaded
and takes the next unit of the same cell and deck before another cell's; each
worker has its own libngspice session and run folder ``build/run/wN``. It
prints progress by unit, per arc the class counts, the grid refinement and how
many refinement candidates were simulated, and per cell the runs per table
entry, the loads, the CPU time of the runs and the parallel efficiency:

.. code-block:: text

   $ build/nesa measure cells/bridge_g.spice --corner tt --jobs 3     # at commit e0e9afa
   ...
   bridge_g Y<-E: 2 states, 2 stack classes, 1 when classes after merging those that agree within a quarter of the bound
   ...
   bridge_g Y<-A: round 1 adds slew 0.466527 (slew midpoint at 0.466527 ns, 0.0005 pF missed by -2.74 ps
                  in B&!C&D&E cell_fall, half bound 1.76 ps)
   bridge_g Y<-A: 180 of 429 midpoints and centres simulated (1550 tables asked), the rest predicted within
                  a quarter of the bound

The refinement and the merging of classes are defined in
``doc/measurement.rst``.

Every run is cached in ``build/cache`` under a key computed from the content of
everything that sets its result: the subcircuit text, the model files, the
corner, the run's parameters, the libngspice build and the definitions version.
A changed device size therefore misses the cache, and a repeated ``make`` with
nothing changed simulates nothing. ``--shard i/N`` keeps every N-th
(cell, deck kind) pair, so that several machines can share a corner.

``nesa lib`` writes ``DIR/CELL.lib`` from the stored measurements alone, with
the header attributes of the shipped sky130_fd_sc_hd Liberty of the corner and
one ``lu_table_template`` per table shape.

Checking at unseen points
-------------------------

``nesa verify`` is nesa's own accuracy gate. It reads the written libraries,
rediscovers each cell from the netlist its measurement names, and for every
arc simulates every state at points that no measurement ran: four random
points and the midpoint of every interval of both axes, each from a fixed seed.
Every timing group is compared with the largest delay and transition of the
states its ``when`` allows, and the worst error must stay within 5 % or 2 ps:

.. code-block:: text

   $ build/nesa verify --corner tt --jobs 6
   ...
   arc               groups points  runs  worst delay                            worst slew                             verdict
   bridge_g Y<-A          6     23   138  -7.34 ps (-2.28 %, 0.46 of the bound)  +4.42 ps (+1.66 %, 0.33 of the bound)  pass
   cla_e OUT<-G2         12     26  1118  -7.76 ps (-2.24 %, 0.45 of the bound)  +0.71 ps (+2.63 %, 0.35 of the bound)  pass
   oai21_a Y<-B1          4     25    75  -0.72 ps (-2.39 %, 0.36 of the bound)  +5.13 ps (+1.91 %, 0.38 of the bound)  pass
   ...

These lines come from ``make lib verify JOBS=6`` at commit 1feeb60; over all six
own cells that run made 13,208 comparisons with a worst error of 0.52 of the
bound. ``make lib verify`` at commit 7ac158b, with the three kit cells and
einv_own, made 19,508 comparisons with the same worst error. At commit
3b215ab, with the six kit cells, it made 20,688 comparisons with no miss, and
at commit 357e046, with the ten kit cells, 21,320; the worst, 0.98 of the
bound, is ebufn_2's disable delay at a slew of 0.0325 ns (−1.96 ps, −5.58 %).
``make check-all`` at commit e99b11b, with einvp_8 left out of the library,
made 20,872 comparisons with the same worst error and no miss.

A miss ends the command with status 1 and lists the points, largest first. The
points, the bound and what to do about a miss are given in
``doc/measurement.rst``. ``make doc`` draws the error histograms of
``doc/errors_own.rst`` from ``build/verify/tt/errors.csv``, and the arrangement
proof of ``doc/arrangement.rst`` from the measurements. ``make doc-kit`` draws
those of the kit cells against the shipped tables, ``doc/errors_kit.rst``,
from signoff's reference table, and the three_state_disable arcs, which
signoff does not compare, from nesa's Liberty against the shipped one.

Kit cells against the shipped tables
------------------------------------

Each kit cell is held on its own to the specification's 25 % for plain
netlists: the median error magnitude over its delay and slew entries in
signoff's reference table must not exceed it. ``make kit-median`` checks the
kit cells of CI's sample after ``signoff run signoff/nesa.toml``, and ``make
kit-median-all`` those of the whole library after ``signoff run
signoff/nesa_all.toml``. A cell past the bound fails the check. A kit cell
with no rows in signoff's table fails too, unless a pending row leaves it out
of the library (see Sign-off). The check then compares its left-out Liberty
with the shipped Liberty at the shipped points of every delay and slew table,
which nesa's grid holds (source own below), and fails if the cell now meets
the bound, because its row must then go so that signoff judges it again. The
status is 0 on a pass, 1 on a failure and 2 when the check cannot run.

``make check-all`` at commit e99b11b gave these medians of the error
magnitude:

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Entries
     - Median %
     - Verdict
   * - sky130_fd_sc_hd__a222oi_1
     - signoff
     - 20,664
     - 17.95
     - pass
   * - sky130_fd_sc_hd__buf_1
     - signoff
     - 280
     - 11.78
     - pass
   * - sky130_fd_sc_hd__ebufn_2
     - signoff
     - 840
     - 13.46
     - pass
   * - sky130_fd_sc_hd__einvn_4
     - signoff
     - 2,136
     - 16.94
     - pass
   * - sky130_fd_sc_hd__einvp_8
     - own
     - 392
     - 34.43
     - left out, listed
   * - sky130_fd_sc_hd__inv_1
     - signoff
     - 768
     - 11.02
     - pass
   * - sky130_fd_sc_hd__mux2i_1
     - signoff
     - 1,328
     - 7.80
     - pass
   * - sky130_fd_sc_hd__nand2_1
     - signoff
     - 1,200
     - 6.63
     - pass
   * - sky130_fd_sc_hd__nor2_1
     - signoff
     - 1,352
     - 8.78
     - pass
   * - sky130_fd_sc_hd__o2bb2ai_1
     - signoff
     - 3,172
     - 12.08
     - pass

sky130_fd_sc_hd__einvp_8 fails the bound. Its left-out Liberty lies 34.43 %
from the shipped tables at their 392 points, and signoff's reference table
gave 31.01 % over 2,952 entries while the cell was in the library (``make
lib`` at commit 12fe5db, then ``signoff run signoff/nesa_all.toml --only
reference``). It is therefore left out of the library and stands on
``signoff/pending`` as ``nesa_all:liberty:sky130_fd_sc_hd__einvp_8/tt/present``.
The kit's plain netlist of einvp_8 gives its 34 devices no diffusion areas and
holds no wiring capacitance.

Over the 31,740 entries of the nine cells in the library the pooled median is
15.4 %. That is the figure signoff's own reference check bounds, and it is
given here as a figure, not as the gate. nesa's tables lie below the kit's, and
on einvn_4 also because nesa's C_Z is larger than the kit's (5.848 against
4.68 fF), so each index_2 leaves 1.2 fF less outside the cell. nesa's disable
delays lie a median 18.9 ps below the kit's, all 196 entries below.

Comparing with another Liberty
------------------------------

``nesa diff`` compares what two Liberty inputs say about each cell that both
hold, usually nesa's own output against the kit's shipped library of the
corner. Each input is a Liberty file or a folder, whose ``*.lib`` files are
read with their subfolders. ``--cell`` (repeatable) limits the comparison to
the cells named, and every one of them must be on both sides. Of a large file
such as the shipped library, only the cells compared are parsed.

.. code-block:: text

   $ build/nesa diff tests/cases/diff/base.lib tests/cases/diff/dropped.lib
   mux2i Y timing S->Y combinational: timing_sense negative_unate positive_unate / negative_unate
   nesa diff: 3 cells compared, 1 mismatch

Each line names the cell, the pin and the attribute, then gives the first
input's value, a slash and the second input's value (``none`` where an input
lacks it). The comparison is made per pin:

.. list-table::
   :header-rows: 1

   * - Compared
     - Equal when
   * - pins, ``direction``
     - both inputs have the pin, with the same direction
   * - ``function``, ``three_state``
     - both are absent, or both have the same truth table over the pins they
       name (``!``, postfix ``'``, ``&``, ``*``, a blank, ``|``, ``+``,
       ``^``, ``0`` and ``1``, so ``(TE')`` equals ``!TE``)
   * - ``timing_type`` per ``related_pin``
     - the two sets of timing types from that related pin are equal
   * - ``timing_sense`` per ``related_pin`` and ``timing_type``
     - the two sets of senses over all timing groups of the pair are equal,
       whatever their ``when``
   * - ``timing_sense`` per ``when``
     - where both inputs write a timing group with the same ``when`` (by truth
       table), the senses under it are equal

A ``when`` that only one input writes is not compared, because nesa writes one
conditional arc per class of states with the same conducting stacks, which the
kit does not. A timing group without ``timing_type`` is ``combinational``, and
a ``related_pin`` that lists several pins stands for one arc from each.

With ``--discovered`` the first input is a SPICE netlist. Each cell named by
``--cell`` (or the file's one ``.subckt``) is discovered as ``nesa discover``
does, and written as ``nesa lib`` would write it before any measurement: a
default timing group per arc and one with ``when`` per stack class. This
checks a kit cell's arcs before it is measured:

.. code-block:: text

   $ build/nesa diff --discovered $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
       --cell sky130_fd_sc_hd__einvn_4 --cell sky130_fd_sc_hd__mux2i_1 \
       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
   nesa diff: 2 cells compared, 0 mismatches

The exit status is 0 when every compared cell agrees and 1 on any mismatch.
Status 2 means that nothing could be compared: an input is missing or garbled
(the message names the file and line), a cell lies in two files of one input,
a cell named by ``--cell`` is missing from an input, or the inputs share no
cell.

Own cells
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Pull-down arrangement
   * - oai21_a
     - Y = !((A1+A2)·B1)
     - A1‖A2 at Y, B1 at VGND
   * - oai21_b
     - Y = !((A1+A2)·B1)
     - B1 at Y, A1‖A2 at VGND
   * - cla_e
     - OUT = !(G2 + P2·(G1 + P1·(G0 + P0·C0)))
     - P2 at OUT, the nested groups at VGND
   * - cla_f
     - OUT = !(G2 + P2·(G1 + P1·(G0 + P0·C0)))
     - the nested groups at OUT, P2 at VGND
   * - bridge_g
     - Y = !(A·B + C·D + A·E·D + C·E·B)
     - five-device bridge: A and B in series, C and D in series, E between their midpoints
   * - bridge_h
     - Y = !(A·B + C·D + A·E·D + C·E·B)
     - series-parallel A·(B + E·D) ‖ C·(D + E·B), A and C at Y
   * - einv_own
     - Z = !A, ``three_state`` !EN
     - VPWR, P(A), P(EN_B), Z, N(EN), N(A), VGND in series; EN_B from an inner
       inverter

Every own cell uses nfet_01v8 with W 0.65 µm and pfet_01v8_hvt with W 1.0 µm,
L 0.15 µm. The two cells of a pair have the same function, and the cells of the
OAI21 and CLA pairs also have the same devices, so they differ only in how the
devices are arranged. The pairs come from "Aging Aware Design Techniques and
CMOS Gate Degradation Estimative", §6.1: the OAI21 pair from Table 6.2, the
CLA and bridge pairs from Tables 6.1 and 6.2. oai21_a and oai21_b have the
same pull-up (A1 and A2 in series, beside B1) and differ in the order of the
pull-down stack. In cla_e and cla_f, G2 is a single device from OUT to VGND,
and the pull-up is the dual network, with its nested groups at VPWR in cla_e
and at OUT in cla_f. bridge_g has the dual bridge as its pull-up (A and C in
series, B and D in series, E between their midpoints), and bridge_h the
series-parallel dual (A ‖ B·(E ‖ D)) in series with (C ‖ D·(E ‖ B)). bridge_h
therefore has 16 devices against 10 in bridge_g, because B, D and E appear
twice in each plane.

A kit cell takes its own shipped index grids and the area of its macro in the
kit's LEF (``SIZE`` width by height); no table value or area is read from the
shipped Liberty. ``cells/cells.toml`` names the kit cell whose index grids each
own cell takes and the area written to Liberty, which is that kit cell's area,
because no layout is drawn:

.. list-table::
   :header-rows: 1

   * - Cells
     - Grid source
     - Area (µm²)
   * - oai21_a, oai21_b
     - sky130_fd_sc_hd__o21ai_1
     - 5.0048
   * - cla_e, cla_f
     - sky130_fd_sc_hd__a2111oi_1
     - 10.0096
   * - bridge_g, bridge_h
     - sky130_fd_sc_hd__a221oi_1
     - 8.7584
   * - einv_own
     - sky130_fd_sc_hd__einvp_1
     - 6.256

einv_own's index_2 is not einvp_1's. The kit's index_2 of a three-state
output holds the output's own capacitance C_Z, which OpenSTA adds to the net,
so einv_own takes einvp_1's external loads (its index_2 less its C_Z of
1.926 fF) plus its own C_Z (0.512 fF), and every run places index_2 − C_Z
outside the cell. ``doc/measurement.rst`` gives the rule and the enable and
disable definitions.

Sign-off
--------

``signoff run`` (kind models) simulates the written Liberty again: logic, the
Liberty read by OpenSTA and Yosys, delays and slews at grid points and between
them, capacitance, leakage and energy, and the planted faults of
``tests/faults``. ``signoff/nesa.toml`` covers CI's sample under ``build/ci``
and ``signoff/nesa_all.toml`` the whole own library under ``build``. The last
line is the verdict, and only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN``
means that every failure stands on ``signoff/pending``, the list of figures not
yet met and of parts not yet built.

The specification names three corners, tt, ss_100C_1v60 and ff_n40C_1v95, and
signoff judges every cell of a configuration at each. Only tt is built, so the
other two stand on ``signoff/pending`` as ``nesa*:liberty:CORNER/present``.

A cell whose model misses a bound of the specification is left out of the
written library until a model of it passes. It stands on ``signoff/pending`` as
``NAME:liberty:CELL/CORNER/present`` with its measured error, and the Makefile
reads those rows. ``make`` still measures the cell, but ``nesa lib
--leave-out`` writes its Liberty to ``build/left_out/CORNER`` instead of
``build/lib/CORNER``, so the merged library, signoff and nesa's checks of the
library do not see it. The cell stays in the cell list of its signoff
configuration, whose liberty check reports it missing, and in the kit-median
check, which compares its left-out Liberty with the shipped tables.

signoff places index_2 itself outside the cell. On a three-state output that
counts C_Z twice, so some arcs items of einv_own and of the kit's three-state
cells miss by the placement alone; each stands on ``signoff/pending`` as a row whose reason starts with
``tool:``. signoff accepts only such rows on its accuracy items, and nesa's
held-item check stands in for each of them after signoff has run:

.. code-block:: text

   $ make held-check
   einv_own/tt/delay/EN-Z@!A/rise  index_2 1.669 fF outside, from A=0 EN=0: ngspice 72.24 ps against signoff's 72.23 ps, ... pass
   einv_own/tt/delay/EN-Z@!A/rise  index_2 - C_Z 1.157 fF outside, from A=0 EN=0: table 65.82 ps against ngspice 65.56 ps, ... pass

The first line shows that a plain deck reproduces signoff's figure, the second
that the same deck with index_2 − C_Z outside gives the table. signoff empties
its report folder when a run starts, so a planted fault checked inside the run
reads the held items from ``signoff/held.csv``. ``make held-record`` rewrites
that file from the last report, and ``make held-check`` fails while it differs
from the report.

An item whose index_2 lies below the written C_Z (possible on a kit cell, see
``doc/measurement.rst``) takes its second figure from two runs, with nothing
and with L1 − C_Z outside, where L1 is the table's first load above C_Z,
extended along their straight line to the item's index_2. An energy item runs
both edges of the related pin in the state of its ``when``. With index_2
outside, the supply energy beyond leakage and the load's C · VDD² must
reproduce signoff's figure within 0.5 % of the energy the supplies deliver, or
0.05 fJ. signoff integrates at ``reltol=1e-3`` and loses about 0.26 % of the
supply energy on the rising edge, which copies of its own decks at
``reltol=1e-6`` show. With index_2 − C_Z outside, nesa's internal energy must
match rise_power plus fall_power within 5 % or 0.05 fJ.

signoff does not simulate ``three_state_disable`` arcs. ``make disable-check``
compares every disable table at one grid point with a plain ``ngspice -b``
deck, and ``make lone-driver-check`` times einv_own and the kit's einvn_4,
each driving 0.5 fF alone, in OpenSTA on the merged library against ngspice.

Mapping check
-------------

``make mapping-check`` shows that a synthesis flow can use the merged
library. Yosys reads ``sta/designs/alu4.v``, a four-bit adder with carry in
and out, a 2:1 operand select and a zero flag, runs ``synth -flatten``, maps it
with ``abc -liberty`` onto ``build/ci/lib/nesa__tt.lib`` and writes
``build/ci/mapping/alu4_mapped.v``. A second Yosys run reads the cells'
functions from the same Liberty file and proves the mapped netlist equal to
the RTL with ``miter -equiv`` and ``sat``. OpenSTA then reads the library and
the netlist, links them and reports the worst path to every output at an
input transition of 0.0230506 ns and an output load of 0.0005 pF. The slew is
a point of every table's index_1, and the load is the first index_2 point of
every cell whose output never floats. ``make mapping-check-all`` does the same
on ``build/lib/nesa__tt.lib`` under ``build/mapping``.

ABC cannot map with the own cells alone, so the library carries the kit's
inv_1, buf_1, nand2_1 and nor2_1. Without an inverter ABC stops with "Library
with only 1 cell classes cannot be used", and without a buffer Yosys 0.69
stops with "ABC failed with status B". ABC never uses the three-state cells.

Yosys and ABC keep their temporary files, including the Liberty cache that
Yosys 0.69 keeps between runs, under ``TMPDIR``. The check points ``TMPDIR``
at the ``tmp`` folder of its output and empties it before mapping, so no other
run's cache is read.

The check fails when:

* Yosys or ABC ends with an error, or any log line is a warning other than
  ABC's "The network is combinational", which ABC prints for every design
  without flip-flops (twice, because ``synth`` runs an ``abc`` of its own)
* the mapped netlist holds a cell that is not in the library, a generic Yosys
  gate, or logic in an ``assign``
* the proof finds a counterexample or does not finish
* OpenSTA prints a warning or an error

It prints every warning it saw, the cells ABC chose with their counts, the
area from ``stat -liberty`` and the worst paths. Its status is 0 on a pass, 1
on a failure and 2 when it cannot run (a missing tool or file, or a log or
report it cannot read). The scripts, logs and mapped netlist stay in the
output folder, so you can rerun ``yosys -s map.ys``, ``yosys -s prove.ys`` or
``sta sta_run.tcl`` there.

On CI's sample library (``make mapping-check`` at commit 495d4e3), ABC
chose 58 cells:

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
   * - sky130_fd_sc_hd__nor2_1
     - 19
   * - sky130_fd_sc_hd__inv_1
     - 15
   * - sky130_fd_sc_hd__nand2_1
     - 15
   * - oai21_a
     - 7
   * - sky130_fd_sc_hd__mux2i_1
     - 2

Yosys reports an area of 238.979. The proof holds, and the worst path, from
b[0] to zero through 12 cells, arrives at 0.8036 ns. The check takes about a
second. ABC's choice depends on every cell of the library, not only on those
it takes: with o2bb2ai_1 and ebufn_2 in the sample (commit 357e046) it chose
60 cells, area 253.994.

Timed paths
-----------

``make timed-paths`` times whole paths in OpenSTA on CI's merged library and
simulates the same paths in ngspice. The pin capacitances of the receiving
gates stand in for real gates and slews pass from cell to cell, as they do
when you time a design. The paths are listed in ``sta/paths.csv``:

* the four worst paths of the mapping check's ``alu4``: b[0] to zero and to
  carry_out and sum[2], and c[0] to sum[3]
* own cells that ABC does not choose, oai21_b, bridge_g, bridge_h and
  einv_own, in a chain into inv_1 (``sta/designs/chain.v``)
* the three-state drivers einv_own and einvn_4, each into one inv_1
  (``sta/designs/three_state.v``)

``make timed-paths-all`` runs the same list on ``build/lib/nesa__tt.lib``
under ``build/timed_paths`` and adds the paths of ``sta/paths_all.csv``: a
chain through oai21_a, cla_f and cla_e into nand2_1
(``sta/designs/chain_cla.v``) and ebufn_2 into one inv_1
(``sta/designs/three_state_ebufn.v``). Its ``paths.rst`` is
``doc/paths.rst``.

``scripts/flat_netlist.py`` writes the flat transistor netlist of each design
from its Verilog. Every instance becomes its cell's subcircuit, from
``cells/`` for own cells and from the kit's SPICE for kit cells, with its ports
in the order of the ``.subckt`` line. VPWR and VPB are at 1.8 V and VGND and
VNB at 0 V. The nets between cells carry no capacitor, because the receiving
gates load them.

OpenSTA first reports the worst path from each start to its end, which fixes
the cells of the path. The check then enumerates the other inputs and takes a
vector in which a change at the start moves every cell, preferring vectors
that hold every side input of the path still. OpenSTA gets the vector by
``set_case_analysis`` and reports the path through its pins for a rising and a
falling start. ngspice drives the start with a straight ramp of 0.0531329 ns
from 20 % to 80 % after the opposite edge, holds the other inputs at the
vector and loads every output with 0.0005 pF, as ``set_load`` does. The slew
is a point of every table's index_1, and the load is the first index_2 point
of every cell whose output never floats. The delay runs from the start's 50 %
crossing to the end's last 50 % crossing, and the error is (OpenSTA −
ngspice) / ngspice. Every path edge must be within 10 %.

Where no vector holds every side input and a moving side input changes its
cell's output on its own, the end moves along a shorter path than the listed
one, which is then false for that edge. The check compares ngspice with
OpenSTA's earliest arrival at the end under the same case (its min path) and
prints the listed path's arrival beside it. b[0] to zero with a falling start
is such an edge.

Note that OpenSTA 3.1.0 merges into each pin the slews of all the timing edges
that drive it, including those that the case disables: edges from constant
pins, ``when`` edges whose condition is false, and the default edge beside the
true one. Its path search skips these edges, so the check disables them with
``set_disable_timing`` while it times a path. Without this, bridge_h in the
chain passes einv_own a slew of 0.289 ns, the worst over all its states,
instead of 0.143 ns, and the chain's falling start misses by 12 %.

A separate OpenSTA run without case analysis writes each design's SDF with
``write_sdf -digits 6``, reads it back with ``read_sdf`` and reports every path
again. It runs without case analysis because ``read_sdf`` gives the IOPATH
without COND to every arc of its pin pair, so a ``when`` arc chosen by a case
would take the default's delay.

The check fails when:

* no vector moves every cell of a path (the message names the path)
* a path edge is more than 10 % from ngspice, and then it prints each stage's
  arrival in both tools
* OpenSTA prints a warning or an error, or the SDF round trip moves an arc by
  more than 0.000001 ns
* OpenSTA times the end on the other edge than the cells' functions give

The status is 0 on a pass, 1 on a failure and 2 when the check cannot run.
For each design, the output folder holds the flat netlist, the OpenSTA scripts
and logs (``sta_worst``, ``sta_sdf`` and ``sta_case``), the SDF, and the
ngspice decks and logs under ``decks``, so you can rerun any of them there.
