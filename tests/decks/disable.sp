* Three-state disable delay, output tied to VDD/2 through an ammeter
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

* cell @CELL@, related pin @RELATED@, state before the disabling edge @STATE@
.include "@NETLIST@"
xcell @NODES@ @CELL@

* supplies
@SUPPLIES@

* inputs: the related pin enables, settles, then disables
@INPUTS@

* output held at VDD/2, its current read through vamm
vhalf half 0 @HALF@
vamm @OUTPUT@ half 0

* The 10 % target depends on the enabled current, which a .meas line cannot reference,
* so the measurements run as meas commands after the transient.
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @MAX_STEP@
meas tran ienabled find i(vamm) at=@T_STEADY@
meas tran iearlier find i(vamm) at=@T_EARLIER@
meas tran tin when v(@RELATED_NODE@)=@V_INPUT@ @INPUT_EDGE@=1 td=@T_EDGE@
let itarget = 0.1 * ienabled
* The edge couples into the output and can dip the current past the target for a moment, so the
* disable ends at the last crossing.
meas tran tout when i(vamm)=$&itarget cross=LAST td=@T_EDGE@
let delay = tout - tin
print delay
@WAVEFORM@
quit
.endc
.end
