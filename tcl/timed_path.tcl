read_liberty @KIT_LIBERTY@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design timed_path
set_cmd_units -time ps -capacitance fF
set_input_transition @TRANSITION@ [get_ports in]

# latest arrival over the loads of each net
foreach {driver net} {@NETS@} {
  set loads [get_pins -of_objects [get_nets $net] -filter "direction == input"]
  puts "timed_path $net loads [llength $loads]"
  foreach edge {rise fall} {
    set latest {}
    foreach pin $loads {
      set ends [find_timing_paths -unconstrained -from [get_ports in] -through [get_pins $driver/Y] -${edge}_to $pin]
      if {[llength $ends] != 1} {
        error "no single $edge path to [get_full_name $pin]"
      }
      set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
      if {$latest eq {} || $arrival > $latest} {
        set latest $arrival
      }
    }
    puts [format "timed_path %s %s %.6f" $net $edge $latest]
  }
}
puts "timed_path end"
