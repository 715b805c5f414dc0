# nesa

nesa (Netlist-Enumerated Sensitisation and Arcs) characterises static CMOS cells
from their sky130 transistor netlists. It needs no function and no arc list: it
finds the function, `three_state` and every timing arc with `related_pin`,
`timing_sense`, `timing_type` and `when`, measures each arc in ngspice through
libngspice, and writes NLDM Liberty that OpenSTA and Yosys read.

## Set-up and use

Two commands do all set-up on a fresh machine:

| command | does |
|---|---|
| `make` | installs missing packages, builds nesa, characterises every cell in `cells/` and the kit cells of the Makefile's `KIT_CELLS` (from the kit's SPICE) at tt and merges `build/lib/nesa__tt.lib` from every cell not left out of the library |
| `make check` | the same build, then the unit tests, and for CI's fixed sample of cells (the list in `signoff/nesa.toml`) the characterisation, `nesa verify`, `nesa diff` of the kit cells against the shipped Liberty, the disable check, the lone-driver check, the mapping check, the timed-path check, `signoff run signoff/nesa.toml`, the held-item check and the kit-median check |

`make check-all` runs the same checks on every cell, with
`signoff/nesa_all.toml`. The sample leaves out the two CLA cells and the
kit's a222oi_1, einvp_8, ebufn_2 and o2bb2ai_1: cla_e alone needs 9,552
ngspice runs, some 25 minutes of CI's two workers on top of the sample's own,
a222oi_1 some 18, einvp_8 some 6, and CI must end within 60 minutes.

`JOBS=N` sets the number of ngspice workers (default: every core). Both
commands run `scripts/deps.sh` first, which installs the Debian packages nesa
builds with (CMake, g++, CLI11, fmt, nlohmann-json, toml++, Catch2, OpenSSL,
gnuplot, python3) and checks for the tools it needs from the machine:

| tool | used for |
|---|---|
| ngspice 45 and libngspice (`/usr/local`) | every measurement; Debian's ngspice package is older and is not used |
| the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) | device models, the kit cells' SPICE and LEF areas, the shipped Liberty header and index grids; `nesa diff` and signoff's reference check compare with the shipped tables |
| `signoff` | the project's sign-off (kind models): it re-simulates the written Liberty |
| `sta`, `yosys` | read by signoff; `sta` also times the lone three-state driver, and both run the mapping check |

Only a `signoff run` that ends `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on `signoff/pending`, which lists every
figure not yet met and every part not yet built. nesa's own checks are gates
too, and those that compare delays with ngspice hold each within 5 % or 2 ps:

| check | compares |
|---|---|
| `nesa verify` | every written table against direct ngspice runs at unseen points |
| `nesa diff` | pins, directions, `function`, `three_state` and each arc's `related_pin`, `timing_sense` and `timing_type` of the kit cells against the shipped Liberty; any mismatch fails |
| disable check (`scripts/disable_check.py`) | every slew of every `three_state_disable` table, at the first load, against a plain `ngspice -b` deck, because signoff does not simulate disable arcs |
| held-item check (`scripts/held_items.py`) | each signoff arcs item held by a `tool:` row of `signoff/pending`, simulated again in a plain deck: with index_2 outside the cell it must give signoff's figure, with index_2 − C_Z the table (below C_Z, the line through runs at C_Z and the next load) |
| mapping check (`scripts/mapping_check.py`, `sta/mapping.tcl`) | `sta/designs/alu4.v` mapped by Yosys and ABC onto the merged library, proved equal to its RTL in Yosys, and timed in OpenSTA with no warning but ABC's "The network is combinational" |
| timed-path check (`scripts/timed_paths.py`, `scripts/flat_netlist.py`, `sta/timed_paths.tcl`) | the paths of `sta/paths.csv` timed in OpenSTA on the merged library against ngspice on the flat transistor netlist, each within 10 %, and the SDF round trip (`doc/paths.rst`) |
| lone-driver check (`scripts/lone_driver.py`, `sta/lone_driver.tcl`) | einv_own and the kit's einvn_4, each driving 0.5 fF alone, timed in OpenSTA on the merged library against ngspice |
| kit-median check (`scripts/kit_medians.py`) | each kit cell's delay and slew tables against the shipped ones, read from signoff's reference table: the median error magnitude of every cell on its own must be at most 25 % |

A cell whose model misses is left out of the library and stands on
`signoff/pending` as `NAME:liberty:CELL/CORNER/present` with its measured
error. `make` still measures it, but writes its Liberty to
`build/left_out/CORNER/`, which neither the merged library nor signoff reads,
and the kit-median check compares that file with the shipped tables.

signoff places index_2 itself outside the cell, so on a three-state output it
counts the output's own capacitance C_Z twice; its items that miss for that
reason stand on `signoff/pending` as `tool:` rows, and the held-item check
stands in for each. CI (`.ci/run`) runs `make check` on two workers, prints
that list and its own wall time, and fails on a miss of any own check or on
`SIGNOFF FAIL`.

The user guide is `doc/guide.rst`; the measurement definitions are in
`doc/measurement.rst`, the design review's findings with the runs that
cover them in `doc/design_review.rst`, and the cost of measurement against
one `ngspice -b` per table entry (`bench/measure_cost.sh`) in `doc/bench.rst`.
