# ----------------------------------------------------------------------
# pdn.tcl
# Power grid of the stack's test block.
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Global connections
# ----------------------------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$}   -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$}   -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ----------------------------------------------------------------------
# Core grid
# ----------------------------------------------------------------------

# The platform grid, except that TopMetal1 runs at half the platform pitch
# so that a VDD and a VSS stripe both cross the 18.72 um wide stack.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}

add_pdn_ring   -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44}  -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {37.8} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# ----------------------------------------------------------------------
# Stack grid
# ----------------------------------------------------------------------

# Metal5 stripes cross the stack's Metal4 straps and the TopMetal1 stripes
# above, one via stack at each crossing. The grid covers the whole outline
# because the VDD TopMetal1 stripe starts left of the first strap.
define_pdn_grid -macro -name {stack} -cells {dg_stack8} -voltage_domains {CORE} \
  -grid_over_boundary

add_pdn_stripe -grid {stack} -layer {Metal5} -width {2.200} -pitch {28.32} -offset {5.980}

add_pdn_connect -grid {stack} -layers {Metal4 Metal5}
add_pdn_connect -grid {stack} -layers {Metal5 TopMetal1}
