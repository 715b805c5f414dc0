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
The enable deck adds a pull on each output and the disable deck holds each
output with a source instead of a load. A deck is loaded once per worker
session; each run changes only the input PWLs, the loads, the pull controls and
the output sources with ``alter``. Sessions run one thread with ``ng_nomodcheck`` and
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
   * - ``enable.sp``
     - one transient per state and grid point of a ``three_state_enable`` arc
     - delay, transition and internal power of the enabling edge
   * - ``disable.sp``
     - one transient per state and slew of a ``three_state_disable`` arc, and
       one per disabled state for C_Z
     - disable delay, and the capacitance C_Z of a three-state output

Delay and transition
--------------------

The input edge is a straight ramp whose 20 % to 80 % time is the index_1 slew,
so the full swing takes slew / 0.6. No ``normalized_driver_waveform`` is
written, because this ramp is what was simulated.

In one transient the related pin starts low at the DC operating point of the
side state, rises (history only), falls and rises again. The fall and the last
rise are measured, so each measured edge follows the opposite edge in the same
side state, one period P earlier, and the tables hold for such an edge. After a
longer rest the floating inner nodes of a stack drift toward their DC values,
and the first edge can then be slower than the table. The edges are a period P
apart, where P is 1.5 times the ramp plus an estimate of the delay and three
transitions. The estimate comes from the screening runs of the same state.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - delay (``cell_rise``, ``cell_fall``)
     - input crossing 50 % of VDD to output crossing 50 %
   * - transition (``rise_transition``, ``fall_transition``)
     - output 20 % to 80 % time, divided by ``slew_derate_from_library`` (1.0)
   * - load
     - index_2 is the total capacitance on the output net as OpenSTA sums it.
       An output that never floats has no written capacitance, so its external
       capacitor ``Cload`` is index_2. A three-state output has its capacitance
       C_Z written, which OpenSTA adds to the net, so ``Cload`` is index_2 −
       C_Z (see Three-state outputs).

A run whose output does not cross, or has not settled within 1 % of VDD of its
rail before the next edge, is repeated with twice the period, at most three
times, and then ``nesa measure`` stops with an error naming the cell, arc,
state, slew and load. No table entry is ever filled with a default. The
transient step is limited to a twentieth of the expected transition. Against a
run with ``reltol=1e-5``, ``trtol=1`` and 0.2 ps steps at the grid corners and
centre of oai21_a B1, the largest difference was 0.93 ps (0.13 %).

Three-state outputs
-------------------

An output whose ``three_state`` is not empty is measured in three decks. Its
capacitance C_Z comes first, because it sets the load of every other run.

C_Z is measured in the disable deck with the driver off. The inputs are held
at a state that disables the output, and the source on the output rises,
falls and rises again with the ramp of the slew nearest 0.1 ns. The charge
that flows into the output over each of the last two edges, divided by VDD,
gives a rise and a fall figure, and the largest over the disabled states is
written as the pin's ``capacitance``. einv_own's C_Z is 0.512 fF (``nesa
measure`` in ``make check`` at commit 9215d70).

OpenSTA looks a table up at the external load plus the capacitance of every
pin on the net, the driver's own included, so every timing and power run of
a three-state output places index_2 − C_Z outside the cell, with C_Z exactly
as written. The kit's tables follow the same rule (sky130_fd_sc_hd__einvn_4:
index_2 0.0051797 pF = 0.0005 pF outside + 0.00468 pF C_Z). An own
three-state cell takes its grid source's external loads (index_2 less the
source's C_Z) plus its own C_Z as index_2, so the external loads are the
kit's and none is negative. A kit cell keeps its shipped index_2.

nesa's C_Z can be larger than the kit's, and then the first shipped entries
lie below it (sky130_fd_sc_hd__einvn_4: C_Z 5.848 fF against the first entry
5.1797 fF; einvp_8: 11.70 fF against 9.9843 and 11.0101 fF). No net on the
output holds less than C_Z, because OpenSTA adds C_Z itself, and a negative
capacitor outside the cell cannot stand in for the difference: ngspice
diverges behind the devices' own series resistances (einvn_4 with −0.668 fF
outside stops with "Timestep too small" at 16.7 ps, before any edge). C_Z
itself is run instead, with nothing outside, and each row's entries below C_Z
are written on the straight line through its values at C_Z and at the next
run load. OpenSTA never looks these entries up, so they keep the kit's grid
and nothing else; ``nesa verify`` draws its loads at or above C_Z and prints
how many entries it leaves out. The pin runs of such a cell place the kit's
first external load (its first index_2 less the kit's C_Z, 0.5 fF) outside
the output. An index_2 of 0 or less, or one where every entry lies below C_Z,
stops ``nesa measure`` with a message naming the cell, the output and the
entry.

.. list-table::
   :header-rows: 1

   * - Arc
     - Definition
   * - ``three_state_enable``
     - The output is first enabled in the side state, so it drives its level
       v, and then disabled by the related pin (an active-high enable makes
       both edges; an active-low one starts enabled at the operating point).
       While it is disabled, a pull
       of 100 Ω to the other rail holds the output there. The pull is a
       behavioural current source whose control PWL is altered per run, and it
       lets go a quarter of the free time before the enabling edge, so the
       output starts that edge at 0 V (Z to 1) or at VDD (Z to 0) with the
       inner stack nodes as the held data input leaves them. A data input that
       changes while the output is disabled can make the enabling edge slower
       than the table. Delay and transition are defined as for
       ``combinational`` arcs; v = 1 fills ``cell_rise`` and
       ``rise_transition``, v = 0 the fall tables.
   * - ``three_state_disable``
     - The output is tied to an ideal source at VDD/2, and the current the cell
       drives into it is read from the source. The delay runs from the related
       pin crossing its input threshold to the output current falling to 10 %
       of its enabled value, which is the current at the start of the
       disabling ramp. The edge couples into the output and can dip the current
       below 10 % for a moment before the stack turns off, so the last fall
       through 10 % in the window is taken. ``cell_rise`` is the 0 to Z delay
       (the pull-down was on), ``cell_fall`` the 1 to Z delay. The figure does
       not depend on the load, so the tables keep the grid and are constant
       along index_2. The transitions are a scalar 0 and no power is written.
       The step limit follows the current, not the input ramp: it must be at
       most the larger of 1 ps and a twentieth of the delay, and the current's
       fall from 90 % to 10 % must hold at least 10 time points. A run that
       misses either is rerun with half the delay's step or a twentieth of the
       fall, whichever is finer.

Each state of a three-state arc makes one edge, so each when class holds the
tables of that edge only, and classes merge only with classes of the same
edge. The group without ``when`` takes each edge from the classes that make
it.

Internal power
--------------

Internal power comes from the same runs as the delays. For each measured edge
the charge drawn from VPWR and VPB between the start of the edge and the start
of the next is multiplied by VDD. The leakage charge over that window is
subtracted, using the DC supply current of the state before the edge up to the
output's 50 % crossing and of the state after it from there on. Where the
output rises, the supply has also charged the load, so the charge the load
holds at the end of the window times VDD (``Cload · VDD · ΔV``) is subtracted
as well. Taking the load's charge at the end of the window, and not a full
swing, keeps charge that arrives after the window out of both terms: a window
that ends with the output 0.8 mV short of the rail at 77 fF would otherwise
read 0.11 fJ low. The result is written in pJ as ``rise_power``
or ``fall_power`` of the output's ``internal_power``, per related pin.

An enabling edge draws little energy of its own, and the figure is a small
difference of two large charges: for einv_own's rise at a slew of 0.0878 ns
with 76.9 fF outside, VPWR delivers about 251 fJ, of which 249 fJ charges the
external capacitor. The enable deck therefore runs with ``reltol=1e-5`` and
``chgtol=1e-16``. With the arc deck's ``reltol=1e-3`` and ``chgtol=1e-14`` the
supply charge moved by about 0.1 % with the time steps, which scattered
einv_own's enable entries by up to 0.27 fJ along a row and turned a
fall_power entry positive (``nesa measure`` at commit a5a0c5f). The arc deck
keeps its tolerances: there, three plain runs of einv_own's A to Z internal
power at the arc deck's tolerances moved by 0.1 to 0.3 fJ on about 9.7 fJ,
and a tighter ``reltol`` costs some 40 % more time a run.

With those tolerances einv_own's enable power barely depends on the load
(less than 0.2 fJ along a row; ``nesa measure cells/einv_own.spice --corner
tt`` at commit 5049c66). ``fall_power`` runs from about −0.4 fJ at a
slew of 0.0878 ns to about 2.3 fJ at 1.5 ns, because the inner inverter
conducts from VPWR to VGND for longer on a slower enabling edge; a negative
entry means that the rising enable coupled more charge back into VPWR than
the inverter drew. ``rise_power`` lies about 1.8 fJ above it at every slew,
because the supply also charges the output's own C_Z, which the external
capacitor leaves out (C_Z · VDD² is 1.66 fJ).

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
gains its thirds (0.9338 and 1.2169 ns). All when classes of one arc share one
grid, which is then refined in at most three rounds.

In each round every interval midpoint along each axis and every grid-cell
centre is a candidate. Each table of each class, and of the group without
``when``, predicts its linear interpolation error at a midpoint from the second
divided differences of its own grid values on the two neighbouring point
triples: h²/8 times the larger curvature, where h is the interval. A centre
predicts the mean of its two slew midpoints plus the mean of its two load
midpoints. A candidate is simulated only for the tables whose prediction
passes a quarter of the bound, max(1.25 %, 0.5 ps); an axis of two points
cannot predict, so all its candidates are simulated. For each such table, the
full-grid members that hold the table's largest value at the grid points the
candidate is interpolated from are run there (for the group without ``when``,
over the full-grid members of every class), and the table's value at the
candidate is the largest over them. A candidate that later joins the grid is
run again for every full-grid member. A simulated midpoint whose
linear (bilinear at centres) interpolation misses the measured value by more
than half the bound, max(2.5 %, 1 ps), joins the grid, and every class of the
arc runs the new line. ``nesa measure`` prints, per arc, how many candidates
were simulated and which table and point made each addition.

The states of an arc are first run at the four grid corners and the centre.
States are grouped into classes by their conducting stacks. Stack classes then
merge into one when class where every pair of their states agrees within a
quarter of the bound, max(1.25 %, 0.5 ps), in the delays and transitions of
both output edges at all five points; the ``when`` of a merged class is the
minimal sum of products of its states. The full grid is run for the slowest
members of each class. The first is the member with the largest sum of
screening delays. Then, for each delay and transition of either output edge at
each screening point, the member with the largest value joins them if it passes
every member taken so far by more than a quarter of the bound. Members that
agree within a quarter of the bound everywhere are thus run as one. Every table of a class takes at
each entry the largest value over its full-grid members, delays and transitions each on
their own. A conditional timing group is written per class when an arc has more
than one. The timing group without ``when`` stands for every state: its delay
and transition tables take the largest value over the classes, each on its own,
and its internal power is that of the class with the largest delay.

The transition is not taken from the member or class with the largest delay,
because that choice jumps wherever two delays cross, and no refinement can
follow a jump. At commit ce1318e, which took it so, ``nesa measure
cells/bridge_g.spice --corner tt`` added 29 lines to the A arc of bridge_g in
three rounds and still left misses; a rerun that named the table behind each
addition showed the default ``fall_transition`` behind nearly all of them. The
largest transition is continuous. signoff judges the transition of a group
against the span of its states.

Work units and cost
-------------------

Each arc of each cell is measured on its own: screening, merging, then the
grid and its refinement rounds. Every batch of runs that a step needs is cut
into work units of at most 24 runs, each holding the runs of one class (a stack
class while screening, a when class afterwards). The capacitance and the
leakage deck of a cell are one unit each. An arc that waits for the units of
its batch holds no worker, so the units of other arcs and cells run meanwhile,
and one cell spreads over every worker.

Workers are forked processes, ``--jobs`` of them, each with one libngspice
session and one deck loaded at a time. A worker that falls idle takes the
largest ready unit of the cell and deck kind it holds, else of its cell with
another deck, else of any cell, so a deck load (about 1 s against 0.08 s for a
run) is paid about once per worker and deck. Equal sizes go in the order they
were asked for.

The period and step of a run come from the runs its state made before the
batch and from the earlier runs of its own unit. The tables therefore do not
depend on the number of workers or on the order in which units are dealt.

``nesa measure`` prints for every cell, and for all cells together:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - runs an entry
     - Runs of the arc, enable and disable decks (screening, grid and
       refinement checks, a three-state output's C_Z, cache hits included)
       over the final table entries. An entry is one when class at
       one point of its arc's final grid. The group without ``when`` is a copy
       and is not counted. The budget is 2.0.
   * - runs, simulated
     - Every run asked for in the three decks, and those not found in the cache.
   * - loads
     - Deck loads over all workers.
   * - CPU in runs, CPU in loads
     - Process CPU time of the simulated runs (operating points of the supply
       current included) and of the deck loads.
   * - parallel efficiency
     - CPU in runs over (wall time × workers). For all cells the wall time is
       that of the command. A cell measured alone also gets a figure of its
       own, over the span from its first unit dealt to its last unit finished.
       Beside other cells, a cell's line gives instead the worker time its
       units held and the share of it spent in runs. The budget is 0.9 at two
       workers on one cell.

Unseen points
-------------

``nesa verify --corner tt`` checks the written tables at points that no
measurement or refinement ran. For each arc it draws, from a fixed seed and
the arc's names, four random points inside the final grid (the first in the
last slew interval, the second in the last load interval) and, for each
interval of each axis, its midpoint at a random position on the other axis.
Random positions lie at 0.15 to 0.4 or 0.6 to 0.85 of an interval, so no point
falls on a grid line, a refinement candidate or a point that ``verify`` could
have added. At each point every state of the arc is simulated directly in the
arc deck, with a period and step sized from the written tables. Each arc is one
work unit, dealt to the workers as the units of a measurement are. Each timing
group of the arc is then compared: its delay table, interpolated bilinearly as
OpenSTA does, against the largest delay over the states its ``when`` allows,
and its transition table against the largest transition over those states.

The bound is 5 % or 2 ps, whichever is larger, for every comparison, with no
wider bound for any arc or class. Any miss makes ``nesa verify`` exit with
status 1, and ``make check`` fails. An arc that misses gains grid points by the
refinement above, never from ``verify``'s own points. A cell that still misses
is left out of the written library and stands on ``signoff/pending`` by name
with its measured error. Every comparison is written to
``build/verify/tt/errors.csv``, from which ``make doc`` draws the error
histograms of ``doc/errors_own.rst``.
