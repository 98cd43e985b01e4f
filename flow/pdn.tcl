# Power grid of the sequencer

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The stock grid's TopMetal rings and 75.6 um strap pitch do not fit a block this small, so we ring
# the core on Metal4 and Metal5 and strap it on Metal4. The enclosing layout reaches the ring there.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {1.8} -spacings {0.6} -core_offsets {0.6}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.8} -pitch {20.16} -offset {10.08} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
