# Test inputs

These files are written for nesa's tests and for the runs the design review names. None of them is a measurement, except einv_own_a5a0c5f.lib, which nesa wrote.

| file | what it holds |
|---|---|
| meas/tt/oai21_a.json | hand-written measurement of oai21_a at tt for `nesa lib` and the writer tests. Its tables are filled from simple formulas by oai21_a_meas.py, so every table corner differs and the B1 when classes cross. No simulation made it. |
| oai21_a_meas.py | writes meas/tt/oai21_a.json (`python3 tests/cases/oai21_a_meas.py` from the project folder) |
| meas_ragged/tt/oai21_a.json | hand-written measurement whose B1 cell_fall table has a short row, which must be refused |
| errors_small.csv | hand-written error list in the form of `nesa verify`'s errors.csv: six rows in two arc classes (combinational fall delay, combinational rise slew) with unequal errors out of order, for the histogram script's test. No simulation made it. |
| reference_small.csv | hand-written list in the form of signoff's models/reference.CORNER.csv: nine entries of kit cells in two arc classes (combinational fall delay, three_state_enable rise slew) with unequal relative errors out of order, for the kit histogram script's test. No simulation made it. |
| cells_no_area.toml | an own cell listed without its area, which `nesa lib` must refuse |
| always_z.spice | Three-state inverter with its enable tied off inside: XT holds en low, and Z is Z for every vector |
| bridge.spice | Y = !(A&B | C&D | A&E&D | C&E&B) with a five-device bridge in each plane |
| einv.spice | Three-state inverter: Z = !A while EN is high; EN_B comes from an inner inverter |
| einvn.spice | Three-state inverter with an active-low enable: Z = !A while TE_B is low; TE comes from an inner inverter |
| empty.spice | Empty netlist: comments only, no .subckt |
| fight.spice | Y is pulled up while B is low and pulled down while A is high: A=1 B=0 is a fight |
| floating_enable.spice | An inner three-state inverter drives the gates of the output inverter: t is Z while EN is low |
| floating_gate.spice | The pull-down device XN2 is gated by net nc, which nothing drives |
| garbled.spice | Garbled netlist: the width of XN1 has no value |
| hierarchy.spice | AND2 as a NAND2 instance driving an inverter instance; the nand's stack node is internal |
| latch.spice | Cross-coupled NAND2 pair (SR latch) on inner nets state and state_b, buffered to Q by an inverter |
| multi.spice | Two cells in one file: a reader must be told which one |
| nor16.spice | NOR16: 16 parallel NMOS to VGND, 16 series PMOS from VPWR |
| nor17.spice | NOR17: 17 parallel NMOS to VGND, 17 series PMOS from VPWR |
| oai21_b_bulk_vgnd.spice | oai21_b with its NMOS bulks on VGND instead of VNB: no device touches the well port VNB. The testbenches drive VNB and VGND alike, and only discovery can see it. |
| output_to_gate.spice | Output Y also drives the gate of a second inverter, so the port is both an input and an output |
| own_rails.spice | NAND2 on rails with names of its own: PWR and GND must be named with --power and --ground |
| pass_nmos.spice | Inverter passed to Y through an NMOS gated by EN: Y reaches 1 only through the NMOS |
| resistor.spice | An element that is not a transistor |
| sizes.spice | Sizes at and just past the bins of the models (nfet_01v8: W 0.42 to 1010 um, L 0.15 to 20.2 um) |
| special_nfet.spice | NAND2 whose lower stack device XN2 is a special_nfet_01v8 |
| special_nfet_twin.spice | The same NAND2 on nfet_01v8 only |
| special_pfet.spice | NOR2 whose upper stack device XP1 is a special_pfet_01v8_hvt |
| special_pfet_twin.spice | The same NOR2 on pfet_01v8_hvt only |
| special_sizes.spice | Sizes at and just past the bins of special_nfet_01v8 (W 0.36 to 0.42 um, L 0.15 to 0.18 um) and special_pfet_01v8_hvt (W from 0.36 um), and nfet_01v8 at the special W of 0.36 um, which its own bins refuse |
| tg_latch.spice | D latch on transmission gates: m takes DN while G is high and its own value, inverted twice, while G is low |
| tg_mux2.spice | MUX2 on transmission gates: Y = !m, where m takes A0N while S is low and A1N while S is high |
| tg_xor2.spice | XOR2 on transmission gates: Y = !m, where m takes BN while A is low and BB = !BN while A is high, so the component of BN drives the gate of BB |
| truncated.spice | Truncated netlist: the file ends before .ends |
| units.spice | Reader syntax: kit-style sizes, continuation lines, end-of-line comments, mixed case |
| vdd_vss.spice | Inverter on VDD and VSS, wells tied to the rails |
| xnor2.spice | Two-stage XNOR2: input inverters, then Y = !((A&BN) \| (AN&B)); A and B are non-unate |
| diff/base.lib | three small cells (mux2i, einvp, oai21) in the kit's notation with pins, functions, three_state and timing groups but no tables, the reference of the `nesa diff` tests |
| diff/same.lib | the cells of base.lib in other notation: postfix `'`, a blank, `*` and `+`, reordered pins and groups, a pin group and a related_pin that name several pins, a timing group without timing_type |
| diff/sense.lib, type.lib, dropped.lib, three_state.lib, when.lib | base.lib with one change each: the einvp enable arc negative_unate, the einvp disable arc combinational, the mux2i positive_unate S arc left out, the einvp three_state active high, the oai21 B1 arc under `A2` positive_unate |
| diff/garbled.lib, garbled_function.lib | base.lib with an einvp group that is never closed, and with the mux2i function cut short |
| diff/einvp_8_nesa.lib, einvp_8_enable_high.lib | sky130_fd_sc_hd__einvp_8's pins and timing groups as `nesa lib` writes them at tt, without tables, with three_state `(!TE)`, and the same with `(TE)`: compared with the shipped tt Liberty's `(TE')` |
| diff/folder/ | the cells of base.lib one to a file, two of them in a subfolder |
| diff/twice/ | two files that both hold mux2i |
| diff/braces.lib | cell a with braces inside a string and a comment, then cell b |
| diff/einv.lib, einv_sense.lib | the arcs that discovery finds in einv.spice, one of them under a `when`, and the same with the A arc positive_unate |
| oai21_a_b1_plain.sp | oai21_a, B1 toggling with A1 high and A2 low: plain ngspice deck with .meas |
| einvn_4_load.sp | sky130_fd_sc_hd__einvn_4 from the kit's netlist, A toggling with TE_B low, at 0.5 fF and then 5.1797 fF outside the cell: plain ngspice deck with .meas, run by hand (fill @PDK_ROOT@, then `ngspice -b`) |
| einvn_4_cz.sp | sky130_fd_sc_hd__einvn_4 with TE_B high: charge into Z over a swing of a source on Z, with A low and with A high, divided by 1.8 V: plain ngspice deck with .meas, run by hand (fill @PDK_ROOT@, then `ngspice -b`) |
| einv_own_enable_plain.sp | einv_own, EN enabling Z at the fastest slew of the grid with 0.4996 fF outside the cell (index_2 0.0010116 pF less C_Z 0.000512 pF), A low (Z rises) and A high (Z falls), Z held at the other rail by a 100 Ω switch while disabled: plain ngspice deck with .meas, run by the three-state session test |
| einv_own_cz.sp | einv_own with EN low: charge into Z over a swing of a source on Z, with A low and with A high, divided by 1.8 V: plain ngspice deck with .meas, run by the three-state session test |
| einv_own_a5a0c5f.lib | lib/tt/einv_own.lib as `make check` wrote it at commit a5a0c5f, before the disable step rule and the enable power tolerances: its 1 to Z disable table is 11.58 ps high at a slew of 1.5 ns, and its enable power entries scatter. The disable and enable power check tests run against it. |
| kit_median_kit.lib | made-up Liberty in the kit's notation and units (ns, pF): sky130_fd_sc_hd__einvp_8 with a combinational, an enable and a disable group of 2 × 2 tables whose entries all differ, and inv_8 with one combinational cell_rise, for the left-out cells of the kit-median check. No simulation made it. |
| kit_median_left_out/nesa.lib | made-up nesa-style Liberty (ps, fF) of the same two cells on 3 × 3 grids that hold the shipped points: every error at a shipped point is a whole percentage, the points between hold 777 ps, and a group under when TE holds 999 ps, so a wrong point or group moves the hand-counted medians of the test (einvp_8 19 %, inv_8 35 %). No simulation made it. |
| reference_disable_kit.lib | made-up Liberty in the kit's notation and units (ns, pF): three_state_disable tables of sky130_fd_sc_hd__einvn_4 and ebufn_2 (one shipped value negative), an enable group, and stub cells mux2i_1 and o2bb2ai_1, for the disable comparison of the kit error report. No simulation made it. |
| reference_disable_nesa.lib | made-up Liberty in nesa's notation, in ps and fF: the disable tables of einvn_4 and ebufn_2 on grids that hold the points of reference_disable_kit.lib plus added points, constant along index_2, and an einvn_4 group under when A that must not be taken. No simulation made it. |
| held_below_cz.lib | made-up Liberty in ns and pF of three three-state cells with C_Z 5 fF, for the held-item check's rules below C_Z: einv_small with index_2 4, 5, 6 and 10 fF and A to Z timing and internal_power tables whose corners all differ, einv_low_grid whose index_2 stop at 5 fF, so no entry lies above C_Z, and einv_spare with an input C that nothing uses, so two side states let A move Z. No simulation made it. |
| two_cells.v | oai21_b into sky130_fd_sc_hd__inv_1, with the oai21_b pins connected in the order Y, B1, A2, A1 (its .subckt line reads A1 A2 B1 ... Y), for the timed-path test: the flat netlist's port order, and ngspice on the A1 path against the two cells' tables summed by hand |
| unsensitised.v | a into a NAND2 whose other input is !a through an inverter: y never moves, so the timed-path check finds no vector for the path a to y |
| reconvergent.v | a into a NOR2 through an inverter and through a NAND2 that c enables: the NOR2's side input moves with a, and on a's fall it moves y before the path's own input does |
