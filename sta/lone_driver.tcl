# Lone three-state driver

# Take einv_own in CI's library unless set before this script is sourced
foreach {name value} {
  liberty build/ci/lib/nesa__tt.lib
  netlist sta/designs/lone_einv_own.v
  cell einv_own
  instance driver
  input_pin A
  output_pin Z
  enable_pin EN
  enable_level 1
  slew 0.1224745
  load 0.0005
} {
  if {![info exists $name]} {
    set $name $value
  }
}
if {![info exists design]} {
  set design [file rootname [file tail $netlist]]
}

# read and link
read_liberty $liberty
if {[get_lib_cells -quiet */$cell] == {}} {
  error "$liberty has no cell $cell"
}
read_verilog $netlist
link_design $design

# check the driver cell
set reference [get_property [get_cells $instance] ref_name]
if {$reference != $cell} {
  error "$netlist: instance $instance is $reference, not $cell"
}

# enable the driver, load it lightly
set_case_analysis $enable_level [get_ports $enable_pin]
set_load $load [get_ports $output_pin]
set_input_transition $slew [get_ports $input_pin]

# report the output net and the input to output arc
report_net -digits 6 $output_pin
report_dcalc -from [get_pins $instance/$input_pin] -to [get_pins $instance/$output_pin] -digits 6
