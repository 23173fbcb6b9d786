# Power grid sized to the block: Metal1 rails under the rows, a Metal4 and Metal5 ring,
# and Metal4 straps across the rows
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.8} -spacings {0.6} -core_offsets {0.6}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.8} -pitch {15.12} -offset {5.0} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
