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
and characterises every cell in ``cells/`` at tt. ``make check`` adds the unit
tests and ``signoff run signoff/nesa.toml``. Set ``JOBS`` to limit the number
of ngspice workers and ``PDK_ROOT`` if the kit is not under ``/opt/pdk``.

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
     - Runs the arc, capacitance and leakage decks and writes
       ``build/meas/tt/CELL.json``.
   * - ``nesa lib --corner tt --out DIR``
     - Writes one Liberty file per measured cell, ``DIR/CELL.lib``.
   * - ``nesa merge --corner tt``
     - Joins the per-cell files into ``build/lib/nesa__tt.lib``.
   * - ``nesa diff``, ``nesa verify``
     - Not built yet. Both exit with status 2 and stand on
       ``signoff/pending``.

A netlist file holds one ``.subckt``, or several with ``--cell`` naming one.
Kit cells are read where the kit lies, for example
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --cell sky130_fd_sc_hd__mux2i_1``.
Errors (a floating gate, a fight, a weak output level, feedback, an unknown
element, a size outside the model bins, a garbled line) end the command with
status 2 and a message that names the line, device, net or vector.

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

States of one arc are grouped into when classes by their stack signature, the
set of conducting stacks of both output edges, by device. Each class becomes a
conditional timing group; the group without ``when`` takes the slowest class at
every table entry.

Measuring and writing Liberty
-----------------------------

``nesa measure`` deals whole (cell, deck kind) units to forked workers, largest
first, so every deck is loaded once per corner; each worker has its own
libngspice session and run folder ``build/run/wN``. It prints progress by count
and a summary per cell:

.. code-block:: text

   $ build/nesa measure cells/oai21_a.spice cells/oai21_b.spice --corner tt --jobs 2
   ...
   oai21_a Y<-B1: round 1 adds load 0.0246739 (load midpoint missed by -11.4 ps, half bound 10.7 ps)
   oai21_a: 5 arc states, 5 classes, 2562 full-grid runs, 2663 runs (2663 simulated, 8 reruns,
            15 operating points), 3 loads, 0 cache hits -> build/meas/tt/oai21_a.json

Every run is cached in ``build/cache`` under a key computed from the content of
everything that sets its result: the subcircuit text, the model files, the
corner, the run's parameters, the libngspice build and the definitions version.
A changed device size therefore misses the cache, and a repeated ``make`` with
nothing changed simulates nothing. ``--shard i/N`` keeps every N-th unit, so
that several machines can share a corner.

``nesa lib`` writes ``DIR/CELL.lib`` from the stored measurements alone, with
the header attributes of the shipped sky130_fd_sc_hd Liberty of the corner and
one ``lu_table_template`` per table shape. ``make doc`` writes the reports in
``doc/`` that are made from measurements (``doc/arrangement.rst``).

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

Both use nfet_01v8 with W 0.65 µm and pfet_01v8_hvt with W 1.0 µm, L 0.15 µm,
and the same pull-up (A1 and A2 in series, beside B1), so they differ only in
the order of the pull-down stack. They are the OAI21 pair of "Aging Aware
Design Techniques and CMOS Gate Degradation Estimative", §6.1 (Table 6.2).
``cells/cells.toml`` names the kit cell whose index grids each own cell takes
(sky130_fd_sc_hd__o21ai_1) and the area written to Liberty.

Sign-off
--------

``signoff run signoff/nesa.toml`` (kind models) simulates the written Liberty
again: logic, the Liberty read by OpenSTA and Yosys, delays and slews at grid
points and between them, capacitance, leakage and energy. Its last line is the
verdict, and only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that
every failure stands on ``signoff/pending``, the list of figures not yet met
and of parts not yet built.
