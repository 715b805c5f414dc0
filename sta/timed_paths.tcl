# Timed paths

# Take CI's mapped alu4 unless set before this script is sourced
foreach {name value} {
  liberty build/ci/lib/nesa__tt.lib
  netlist build/ci/mapping/alu4_mapped.v
  design alu4
  slew 0.0531329
  load 0.0005
  step worst
  paths {}
  sdf build/ci/timed_paths/alu4.sdf
} {
  if {![info exists $name]} {
    set $name $value
  }
}

# read and link
read_liberty $liberty
read_verilog $netlist
link_design $design

# drive every input, load every output
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# report one path between markers, through the given pins
proc report_path {name edge start end pins} {
  set through {}
  foreach pin $pins {
    lappend through -through [get_pins $pin]
  }
  puts "== path $name $edge"
  if {$edge == "any"} {
    set from [list -from [get_ports $start]]
  } else {
    set from [list -${edge}_from [get_ports $start]]
  }
  report_checks {*}$from {*}$through -to [get_ports $end] -unconstrained -path_delay max \
    -digits 6 -fields {input_pins slew cap}
  puts "== end"
}

# report the earliest arrival at the end from one start edge, over every path the case leaves
proc report_earliest {name edge start end} {
  puts "== path $name:earliest $edge"
  report_checks -${edge}_from [get_ports $start] -to [get_ports $end] -unconstrained -path_delay min \
    -digits 6 -fields {input_pins slew cap}
  puts "== end"
}

# report both start edges of every path
proc report_both_edges {paths} {
  foreach path $paths {
    lassign $path name start end pins
    foreach edge {rise fall} {
      report_path $name $edge $start $end $pins
    }
  }
}

switch $step {
  worst {
    # report the worst path of each start and end, either edge
    foreach path $paths {
      lassign $path name start end
      report_path $name any $start $end {}
    }
  }
  sdf {
    # Run without case analysis: read_sdf gives the IOPATH without COND to every arc of its pin pair,
    # so a when arc selected by a case would take the default's delay.
    report_both_edges $paths
    write_sdf -digits 6 $sdf
    read_sdf $sdf
    puts "== sdf read"
    report_both_edges $paths
  }
  case {
    # time each path under its own sensitising vector
    foreach path $paths {
      lassign $path name start end pins vector
      foreach {port value} $vector {
        set_case_analysis $value [get_ports $port]
      }

      # Disable every edge that the case disables. OpenSTA 3.1.0 skips them in the search but still
      # merges their slews into the pin they drive: edges from constant pins, when edges whose
      # condition is false, and the default edge beside the true one. Without this the next cell sees
      # the worst slew over all states (bridge_h B to Y: 0.289 ns instead of 0.143 ns).
      set disabled {}
      foreach cell [get_cells *] {
        foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
          if {[$edge is_disabled_constant]} {
            lappend disabled $edge
          }
        }
      }
      foreach edge $disabled {
        set_disable_timing $edge
      }
      puts "== case $name disables [llength $disabled] timing edges"

      foreach edge {rise fall} {
        report_path $name $edge $start $end $pins
        report_earliest $name $edge $start $end
      }

      # clear the case and the edges for the next path
      foreach edge $disabled {
        unset_disable_timing $edge
      }
      unset_case_analysis [all_inputs]
    }
  }
  default {
    error "unknown step $step"
  }
}
