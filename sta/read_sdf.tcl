# Reads paths.sdf back onto the mapped design in the working folder (library.lib, mapped.v, top in $env(TOP))
set sta_preset_clear_arcs_enabled 1

read_liberty library.lib
read_verilog mapped.v
link_design $env(TOP)
read_sdf paths.sdf
report_annotated_delay

# report_annotated_check leaves out non-sequential arcs, so every such arc is listed here with its annotation and
# value in seconds, and the caller checks them against the SDF
set scene [sta::cmd_scene]
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells -hierarchical *]]] {
  set role [$edge role]
  if {![string match "non-sequential *" $role]} continue
  foreach arc [$edge timing_arcs] {
    set annotated [expr {[$edge delay_annotated $arc $scene max] ? "annotated" : "unannotated"}]
    puts "release_check: [get_full_name [$edge from_pin]] [$arc from_edge_name] [get_full_name [$edge to_pin]]\
      [$arc to_edge_name] [lindex $role end] $annotated [$edge arc_delay $arc $scene max]"
  }
}
puts "read_sdf: done"
