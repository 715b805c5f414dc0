* Internal energy of one enabling edge from the supply charge over its window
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

* cell @CELL@, @RELATED@ enables @PIN@ from the state @STATE@
.include "@NETLIST@"
xcell @NODES@ @CELL@

* supplies
vpower vpwr 0 1.8
vwell vpb 0 1.8
vground vgnd 0 0
vsubstrate vnb 0 0

* inputs: the related pin enables (history), disables, then makes the measured enabling edge
@INPUTS@

* external capacitor, and the 100 ohm pull that holds the disabled output at the other rail
cext @OUTPUT@ 0 @CEXT@
vpull pull 0 @PULL@
bpull @OUTPUT@ 0 i=v(pull)*(v(@OUTPUT@)-@PULL_LEVEL@)/100

* copies held in the states before and after the edge, for their steady supply currents
xbefore @NODES_BEFORE@ @CELL@
xafter @NODES_AFTER@ @CELL@
@STEADY@

* Set the tolerances far below the measurement's. At reltol=1e-3 the supply charge of a run moves
* by about 0.1 % with its time steps, which is 0.25 fJ at 77 fF outside the cell.
.options method=trap reltol=1e-6 abstol=1e-13 vntol=1e-7 chgtol=1e-16 trtol=7
.tran @STEP@ @STOP@ 0 @STEP@

* supply charge over the window, from the input edge to the end of the run
.meas tran power integ i(vpower) from=@T_EDGE@ to=@T_END@
.meas tran well integ i(vwell) from=@T_EDGE@ to=@T_END@

* steady currents of the two states
.meas tran power_before find i(vpower_before) at=@T_EDGE@
.meas tran well_before find i(vwell_before) at=@T_EDGE@
.meas tran power_after find i(vpower_after) at=@T_EDGE@
.meas tran well_after find i(vwell_after) at=@T_EDGE@

* output before and after the edge, delay, and the 50 % crossing that splits the leakage
.meas tran enabled find v(@OUTPUT@) at=@T_ENABLED@
.meas tran held find v(@OUTPUT@) at=@T_EDGE@
.meas tran final find v(@OUTPUT@) at=@T_END@
.meas tran input_cross when v(@RELATED_NODE@)=@V_INPUT@ @INPUT_EDGE@=1 td=@T_EDGE@
.meas tran output_cross when v(@OUTPUT@)=@V_OUTPUT@ @OUTPUT_EDGE@=1 td=@T_EDGE@

.control
set num_threads=1
run
quit
.endc
.end
