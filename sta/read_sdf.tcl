# Reads paths.sdf back onto the mapped design in the working folder (library.lib, mapped.v, top in $env(TOP))
set sta_preset_clear_arcs_enabled 1

read_liberty library.lib
read_verilog mapped.v
link_design $env(TOP)
read_sdf paths.sdf
report_annotated_delay
puts "read_sdf: done"
