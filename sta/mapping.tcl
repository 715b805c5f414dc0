# Mapped design timing

# Take the CI sample's mapping unless set before this script is sourced
foreach {name value} {
  liberty build/ci/lib/nesa__tt.lib
  netlist build/ci/mapping/alu4_mapped.v
  slew 0.0230506
  load 0.0005
  paths 100
} {
  if {![info exists $name]} {
    set $name $value
  }
}
if {![info exists design]} {
  set design [string map {_mapped {}} [file rootname [file tail $netlist]]]
}

# read and link
read_liberty $liberty
read_verilog $netlist
link_design $design

# drive every input, load every output
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# report the worst path to each output
report_checks -path_delay max -unconstrained -group_path_count $paths -endpoint_path_count 1 -digits 4
