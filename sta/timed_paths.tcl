# Times the mapped design in the working folder: library.lib, mapped.v, paths.sdc and ends.txt, with the top
# module in $env(TOP). Each line of ends.txt names a path end ("port NAME" or "pin INSTANCE/PIN") and the cell
# output that drives its net. Writes one JSON report per end and edge under reports/, the arrival and slew at each
# driver in arrivals.txt, and paths.sdf.

read_liberty library.lib
read_verilog mapped.v
link_design $env(TOP)
read_sdc paths.sdc

set ends [open ends.txt r]
set arrivals [open arrivals.txt w]
set index 0
file mkdir reports
while {[gets $ends line] >= 0} {
  lassign $line kind name driver
  if {$kind eq "port"} {
    set object [get_ports $name]
  } elseif {$kind eq "pin"} {
    set object [get_pins $name]
  } else {
    error "ends.txt: unknown kind '$kind' in '$line'"
  }

  # JSON gives the path's launching edge, but only four digits of its times, so the arrival and slew come from the
  # driver pin's properties. Those are read after report_checks, because reading them before timing is updated
  # crashes OpenSTA 3.1.
  foreach edge {rise fall} {
    report_checks -${edge}_to $object -path_delay max -format json > reports/${index}_${edge}.json
    set pin [get_pins $driver]
    puts $arrivals "$index $edge [get_property $pin arrival_max_$edge] [get_property $pin slew_max_$edge]"
  }
  incr index
}
close $ends
close $arrivals

# Reset and set arcs stay disabled while the paths are timed, so that a pin's arrival is that of its clocked
# paths alone. write_sdf needs them, or it writes zeros for them.
set sta_preset_clear_arcs_enabled 1
write_sdf -digits 6 paths.sdf
puts "timed_paths: $index ends reported"
