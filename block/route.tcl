# Power grid and routing of the placed block.

set build $env(BLOCK_BUILD)
read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $env(BLOCK_LEF)
read_db $build/placed.odb
source $build/placement.tcl

# VDD and VSS on the rails, each PC net on the tracks of its rows, all six on one ring
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power {PC0 PC1 PC2 PC3}
define_pdn_grid -name block -voltage_domains CORE -pins {Metal4 Metal5}
add_pdn_ring -grid block -layers {Metal4 Metal5} -widths $block_ring_width -spacings $block_ring_spacing \
  -core_offsets $block_ring_core_offset
add_pdn_stripe -grid block -layer Metal1 -width $block_rail_width -followpins -extend_to_core_ring -nets {VDD VSS}
# The offset is the stripe's centre from the core's bottom edge.
for {set phase 0} {$phase < $block_phases && $phase < $block_rows} {incr phase} {
  add_pdn_stripe -grid block -layer Metal3 -width $block_pc_track_width -pitch [expr {$block_phases * $block_row_height}] \
    -offset [expr {$phase * $block_row_height + $block_pc_track_y}] -nets PC$phase -extend_to_core_ring
}
add_pdn_connect -grid block -layers {Metal1 Metal4}
add_pdn_connect -grid block -layers {Metal3 Metal4}
add_pdn_connect -grid block -layers {Metal4 Metal5}
pdngen

# Each net must reach every pin from the ring.
foreach net {VDD VSS PC0 PC1 PC2 PC3} {
  check_power_grid -net $net
}

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $build/route_drc.rpt
write_db $build/block.odb
write_def $build/block.def
