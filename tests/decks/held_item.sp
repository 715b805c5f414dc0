* Delay and transition of one output edge under a plain external capacitor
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

* cell @CELL@, related pin @RELATED@, state before the measured edge @STATE@
.include "@NETLIST@"
xcell @NODES@ @CELL@

* supplies
@SUPPLIES@

* inputs: the related pin makes the opposite edge, settles, then the measured edge
@INPUTS@

* external capacitor, and the pull that holds a disabled output at the other rail
cext @OUTPUT@ 0 @CEXT@
vpull pull 0 @PULL@
bpull @OUTPUT@ 0 i=v(pull)*(v(@OUTPUT@)-@PULL_LEVEL@)

.tran @STEP@ @STOP@ 0 @MAX_STEP@
.meas tran vstart find v(@OUTPUT@) at=@T_EDGE@
.meas tran delay trig v(@RELATED_NODE@) val=@V_INPUT@ @INPUT_EDGE@=1 td=@T_EDGE@ targ v(@OUTPUT@) val=@V_OUTPUT@ @OUTPUT_EDGE@=1 td=@T_EDGE@
.meas tran transition trig v(@OUTPUT@) val=@V_FIRST@ @OUTPUT_EDGE@=1 td=@T_EDGE@ targ v(@OUTPUT@) val=@V_SECOND@ @OUTPUT_EDGE@=1 td=@T_EDGE@

.control
set num_threads=1
run
quit
.endc
.end
