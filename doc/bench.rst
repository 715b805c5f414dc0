Measurement cost
================

``nesa measure`` loads each deck once per worker and alters sources and loads
between runs, and it cuts every arc into work units of one class each, so one
cell spreads over every worker. Peer characterisers run one ``ngspice -b``
process per table entry instead, which loads the models again for every entry.
``bench/measure_cost.sh`` times both ways on oai21_a at tt.

Method
------

You can run each kind of work as one process:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - Work
   * - ``bench/measure_cost.sh nesa 1``
     - ``nesa measure cells/oai21_a.spice --corner tt --jobs 1`` with an empty
       cache: every arc, pin and leakage run of the cell, the screening and the
       refinement checks included
   * - ``bench/measure_cost.sh nesa 2``
     - the same on two workers
   * - ``bench/measure_cost.sh batch lib``
     - six table entries of oai21_a, one ``ngspice -b`` deck each, the models
       through ``.lib ... tt``
   * - ``bench/measure_cost.sh batch files``
     - the same six entries with the files of the ``tt`` section included one
       by one
   * - ``bench/measure_cost.sh all``
     - each of the above once under ``/usr/bin/time``

The six entries lie on the final grid of ``lib/tt/oai21_a.lib``: five of the
B1 arc with A1=A2=1 (the grid's first and last corners, its middle, the last
slew at the first load, and one inside) and one of the A1 arc. Each deck is a
plain transient with the input ramp, history edge, load and simulator options
of nesa's arc deck, a step limit and stop time of its own, and measures the delay and transition of both output edges
with ``.meas``. Its figures agree with the written tables within 0.15 % in 22
of the 24 values. The other two are fall delays of 18.8 ps and 3.5 ps, which
differ by 0.33 ps and 0.12 ps.

Results
-------

The figures are medians of three whole-process runs of the commands above at
commit f164509, each pinned to two cores of an eight-core machine that was
running other simulations at the same time. The two nesa commands ran in turn,
as did the two batch commands, which had one uncounted warm-up run each. An
entry is one when class at one point of the final grid (705 for oai21_a), or
one deck of the batch.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20 20

   * - Work
     - Entries
     - Wall (s)
     - Wall per entry (s)
     - Per entry against nesa on two workers
   * - nesa, two workers
     - 705
     - 52.7
     - 0.075
     - 1
   * - nesa, one worker
     - 705
     - 117.0
     - 0.166
     - 2.2
   * - batch, files one by one
     - 6
     - 3.12
     - 0.52
     - 6.9
   * - batch, ``.lib``
     - 6
     - 39.0
     - 6.50
     - 87

Taken pair by pair, two workers took 0.437 of the wall time of one (median;
0.418 to 0.557). For every run at two workers ``nesa measure`` printed 1,142
arc runs for 705 entries (1.62 runs an entry, against a budget of 2.0), 1,218
runs in all and a parallel efficiency of 0.96 or 0.97. At one worker it
printed 0.98. The CPU time of the runs moved between 88 s and 125 s from run to
run with the load from the other simulations, which is why the wall times
spread.

nesa's time per entry holds every run that the entry needed: the screening,
the refinement checks and the capacitance and leakage runs. The batch decks
make one run per entry and no more, so they would cost more still for the same
table. Most of a batch deck's time is spent reading models. On the last/last entry
the whole process took 0.27 s with the included files and 5.2 s through
``.lib``, of which the transient itself took about 0.02 s.

Before work units were cut by class, a cell's arc deck was one unit, and a
second worker had nothing of the cell to take. At commit 438bdcb, one run of
``nesa measure cells/oai21_a.spice --corner tt --jobs 1`` took 101.1 s for the
same 1,218 runs, with the same tables as at f164509.

A larger cell
-------------

sky130_fd_sc_hd__a222oi_1 has six arcs of nine states each. One run of
``nesa measure $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
--cell sky130_fd_sc_hd__a222oi_1 --corner tt --jobs 2`` at commit 57cf165, with
an empty cache and pinned to two cores, printed:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - stack classes, when classes after merging
     - 54, 48 (9 and 8 on each arc)
   * - arc runs, table entries
     - 8,329 for 4,592 (1.81 runs an entry)
   * - runs in all
     - 9,689
   * - loads
     - 6
   * - CPU in runs
     - 1,872.6 s
   * - wall time
     - 944.4 s
   * - parallel efficiency
     - 0.99 at two workers
