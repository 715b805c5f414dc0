Measurement definitions
=======================

Every figure in nesa's Liberty comes from its own ngspice 45 runs, made through
libngspice with the sky130 models of the corner (the ``.lib`` section of
``libs.tech/combined/sky130.lib.spice``, loaded file by file). Thresholds,
units and ``slew_derate_from_library`` are read from the header of the shipped
sky130_fd_sc_hd Liberty of the corner, and the same values are written into
nesa's header. The definitions version is 1; it is part of every cache key, so
a change to any definition below must raise it.

Decks
-----

The templates are in ``decks/``. Each holds the corner's model lines, the cell
netlist, ``.temp``, the supplies (VPWR and VPB at VDD, VGND and VNB at 0 V), one
PWL source per input and one load capacitor per output, and no analysis card.
A deck is loaded once per worker session; each run changes only the input PWLs
and the loads with ``alter``. Sessions run one thread with ``ng_nomodcheck`` and
the kit's ``ngbehavior=hsa``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs
     - Gives
   * - ``arc.sp``
     - one transient per state and grid point
     - delay, transition and internal power of both output edges
   * - ``capacitance.sp``
     - one transient per input pin and side state
     - pin capacitance, rise and fall, and input-pin internal power
   * - ``leakage.sp``
     - one operating point per input vector
     - ``leakage_power`` per state

Delay and transition
--------------------

The input edge is a straight ramp whose 20 % to 80 % time is the index_1 slew,
so the full swing takes slew / 0.6. No ``normalized_driver_waveform`` is
written, because this ramp is what was simulated.

In one transient the related pin starts low at the DC operating point of the
side state, rises (history only), falls and rises again. The fall and the last
rise are measured, so each measured edge follows the opposite edge in the same
side state and the inner nodes of the stack hold what they hold in use. The
edges are a period P apart, where P is 1.5 times the ramp plus an estimate of
the delay and three transitions. The estimate comes from the screening runs of
the same state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay (``cell_rise``, ``cell_fall``)
     - input crossing 50 % of VDD to output crossing 50 %
   * - transition (``rise_transition``, ``fall_transition``)
     - output 20 % to 80 % time, divided by ``slew_derate_from_library`` (1.0)
   * - load
     - ``Cload`` = index_2, an external capacitor on the output, as signoff
       places it

A run whose output does not cross, or has not settled within 1 % of VDD of its
rail before the next edge, is repeated with twice the period, at most three
times, and then ``nesa measure`` stops with an error naming the cell, arc,
state, slew and load. No table entry is ever filled with a default. The
transient step is limited to a twentieth of the expected transition. Against a
run with ``reltol=1e-5``, ``trtol=1`` and 0.2 ps steps at the grid corners and
centre of oai21_a B1, the largest difference was 0.93 ps (0.13 %).

Internal power
--------------

Internal power comes from the same runs as the delays. For each measured edge
the charge drawn from VPWR and VPB between the start of the edge and the start
of the next is multiplied by VDD. The leakage charge over that window is
subtracted, using the DC supply current of the state before the edge up to the
output's 50 % crossing and of the state after it from there on. Where the
output rises, the supply has also charged the load, so ``Cload · VDD²`` is
subtracted as well. The result is written in pJ as ``rise_power`` or
``fall_power`` of the output's ``internal_power``, per related pin.

For an input edge that moves no output, the same energy without the load term
is written as the input pin's ``internal_power`` over index_1, averaged over the
side states in which no output moves.

Capacitance and leakage
-----------------------

Pin capacitance is the charge that flows into the pin over a full swing,
divided by VDD. It is measured for every side state, with the slew of the grid
nearest 0.1 ns and 0.5 fF on every output; the largest rise and the largest
fall are written as ``rise_capacitance`` and ``fall_capacitance``, and the
larger of the two as ``capacitance``.

Leakage is the power delivered by all sources (the sum of V · I over supplies
and inputs) at the DC operating point of each input vector, written in nW as a
``leakage_power`` group with the full vector as ``when``. ``cell_leakage_power``
is their mean. The leakage deck sets ``gmin=1e-15``: at ngspice's default of
1e-12 the gmin conductance across every junction made up about 98 % of
oai21_a's supply current.

Tables and grids
----------------

Each own cell takes the index grids of the kit cell that ``cells/cells.toml``
names (sky130_fd_sc_hd__o21ai_1 for the OAI21 cells). The last slew interval
gains its thirds (0.9338 and 1.2169 ns). Then, in at most three rounds, every
interval midpoint along each axis and every grid-cell centre is simulated and
compared with linear (bilinear at centres) interpolation of the grid; where it
misses by more than half the bound, max(2.5 %, 1 ps), the midpoint joins the
grid. All when classes of one arc share one grid.

The states of an arc are first run at the four grid corners and the centre.
States are grouped into when classes by their conducting stacks, and the full
grid is run for the slowest member of each class. A conditional timing group is
written per class when an arc has more than one. The timing group without
``when`` takes at every entry the slowest class, with that class's transition
and internal power.
