* Supply energy of both output edges under a plain external capacitor
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.temp 25

* cell @CELL@, @RELATED@ moves @PIN@ from the state @STATE@
.include "@NETLIST@"
xcell @NODES@ @CELL@

* supplies
@SUPPLIES@

* inputs: the related pin makes the first edge, settles, then the second
@INPUTS@

* external capacitor
cext @OUTPUT@ 0 @CEXT@

* copies held in the states before the first and the second edge, for their steady supply currents
xfirst @NODES_FIRST@ @CELL@
xsecond @NODES_SECOND@ @CELL@
@STEADY@

* Set the tolerances far below the measurement's, as the enable power deck does, because each
* figure is a small difference of two large charges.
.options method=trap reltol=1e-6 abstol=1e-13 vntol=1e-7 chgtol=1e-16 trtol=7
.tran @STEP@ @STOP@ 0 @STEP@

* supply charge over each edge's window
.meas tran power_first integ i(vvpwr) from=@T_FIRST@ to=@T_SECOND@
.meas tran well_first integ i(vvpb) from=@T_FIRST@ to=@T_SECOND@
.meas tran power_second integ i(vvpwr) from=@T_SECOND@ to=@T_END@
.meas tran well_second integ i(vvpb) from=@T_SECOND@ to=@T_END@

* steady currents of the states before the first and the second edge
.meas tran steady_power_first find i(vpower_first) at=@T_FIRST@
.meas tran steady_well_first find i(vwell_first) at=@T_FIRST@
.meas tran steady_power_second find i(vpower_second) at=@T_FIRST@
.meas tran steady_well_second find i(vwell_second) at=@T_FIRST@

* output at the window bounds, and the 50 % crossings that split the leakage
.meas tran start_first find v(@OUTPUT@) at=@T_FIRST@
.meas tran end_first find v(@OUTPUT@) at=@T_SECOND@
.meas tran end_second find v(@OUTPUT@) at=@T_END@
.meas tran cross_first when v(@OUTPUT@)=@V_HALF@ @FIRST_EDGE@=1 td=@T_FIRST@
.meas tran cross_second when v(@OUTPUT@)=@V_HALF@ @SECOND_EDGE@=1 td=@T_SECOND@

.control
set num_threads=1
run
quit
.endc
.end
