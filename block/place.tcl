# Floorplan and placement of the block, from the numbers and positions that
# pulse_rails/block/place.py wrote into build/block/placement.tcl.

set build $env(BLOCK_BUILD)
read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $env(BLOCK_LEF)
read_verilog $build/pulse_rails_block.v
source $build/placement.tcl
link_design $block_top

initialize_floorplan -site PulseSite -die_area $block_die -core_area $block_core
if {[llength [[ord::get_db_block] getRows]] != $block_rows} {
  error "the floorplan has [llength [[ord::get_db_block] getRows]] rows, the placement $block_rows"
}

# Metal2 on the pin columns; the PC track lies on the Metal3 grid
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

place_block

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The PC nets come from the netlist as signal nets. As special nets, with their
# pins special too, the router leaves them alone.
set block [ord::get_db_block]
foreach name {PC0 PC1 PC2 PC3} {
  set net [$block findNet $name]
  if {$net == "NULL"} { error "the netlist has no net $name" }
  $net setSpecial
  $net setSigType POWER
  foreach iterm [$net getITerms] { $iterm setSpecial }
}

check_placement -verbose
write_db $build/placed.odb
write_def $build/placed.def
