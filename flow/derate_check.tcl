# Routed sequencer timed at each of the flow's corners, with the SDC's derate and without it.
# flow/run_flow.sh sets ONDRA_RESULTS, CORNERS and each corner's <CORNER>_LIB_FILES.

foreach name {ONDRA_RESULTS CORNERS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(ONDRA_RESULTS)
set corners $::env(CORNERS)
set odb $results/6_final.odb
set spef $results/6_final.spef
# the SDC that the flow wrote with its routed design, which the flow's own figures were timed with
set sdc $results/6_final.sdc
foreach file [list $odb $spef $sdc] {
  if { ![file isfile $file] } {
    error "missing $file"
  }
}

read_db $odb
define_corners {*}$corners
foreach corner $corners {
  set key "[string toupper $corner]_LIB_FILES"
  if { ![info exists ::env($key)] || $::env($key) eq "" } {
    error "$key is not set"
  }
  foreach lib $::env($key) {
    read_liberty -corner $corner $lib
    puts "ondra_flow_check library $corner $lib"
  }
}
read_sdc $sdc
puts "ondra_flow_check sdc $sdc"
set_propagated_clock [all_clocks]

# the routed parasitics, read for each corner on its own: with one read_spef for both corners,
# as the flow's final report does it, the fast corner's slacks came out slightly different
foreach corner $corners {
  read_spef -corner $corner $spef
}
puts "ondra_flow_check spef $spef"

# every signal or clock net with a driver and a load carries routed wire in the database
set unrouted 0
set nets 0
foreach net [[ord::get_db_block] getNets] {
  set type [$net getSigType]
  if { $type ne "SIGNAL" && $type ne "CLOCK" } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr nets
  set wire [$net getWire]
  if { $wire eq "" || $wire eq "NULL" } {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "ondra_flow_check routed nets $nets unrouted $unrouted"

# every driver whose net has another pin is annotated from the SPEF
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin_name [string trim $line]
  if { $pin_name eq "" || [string match "Found *" $pin_name] } {
    continue
  }
  set pin [get_pins -quiet $pin_name]
  if { $pin eq "" } {
    set pin [get_ports -quiet $pin_name]
  }
  if { $pin eq "" } {
    error "cannot find the unannotated driver $pin_name"
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    puts "unannotated driver $pin_name has no net"
    continue
  }
  set others [expr {[llength [get_pins -quiet -of_objects $net]] \
                    + [llength [get_ports -quiet -of_objects $net]] - 1}]
  if { $others > 0 } {
    incr unannotated
    puts "unannotated driver $pin_name drives [get_full_name $net] with $others other pins"
  } else {
    puts "unannotated driver $pin_name drives [get_full_name $net] alone"
  }
}
puts "ondra_flow_check annotated unannotated_drivers $unannotated"

proc report_corner_slacks { corners derate } {
  foreach corner $corners {
    foreach {check path_delay} {setup max hold min} {
      puts "ondra_flow_check slacks corner $corner derate $derate check $check"
      report_checks -path_delay $path_delay -corner $corner -format slack_only -digits 6
    }
  }
}

report_corner_slacks $corners on
unset_timing_derate
report_corner_slacks $corners off
puts "ondra_flow_check end"
