# PDN for eras_block: the platform's core grid (ring on TopMetal1/TopMetal2, Metal1 follow-pin
# rails, TopMetal1/TopMetal2 straps) plus a macro grid that joins the macro's vertical Metal2
# power straps: horizontal Metal3 stripes across the macro, Metal2-Metal3 vias on the macro's
# pins and Metal3-TopMetal1 stacks to one VDD/VSS pair of TopMetal1 straps laid over the macro.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- core grid ----------------------------------------------------------------------------
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring

# One VDD/VSS pair of TopMetal1 straps centred on the macro (offset from the core's left edge).
set tm1_width 2.2
set tm1_spacing 1.8
set block [ord::get_db_block]
set macro [$block findInst $::env(ERAS_MACRO_INSTANCE)]
if { $macro == "NULL" } {
  error "eras pdn: macro instance $::env(ERAS_MACRO_INSTANCE) not found"
}
set dbu [$block getDbUnitsPerMicron]
set mbox [$macro getBBox]
set core [$block getCoreArea]
set mx0 [expr { double([$mbox xMin]) / $dbu }]
set mx1 [expr { double([$mbox xMax]) / $dbu }]
set cx0 [expr { double([$core xMin]) / $dbu }]
set cx1 [expr { double([$core xMax]) / $dbu }]
set pair [expr { 2 * $tm1_width + $tm1_spacing }]
if { $mx1 - $mx0 < $pair } {
  error "eras pdn: macro is [expr {$mx1 - $mx0}] um wide, less than a TopMetal1 strap pair ($pair um)"
}
set tm1_offset [expr { round(((($mx0 + $mx1) / 2.0 - $pair / 2.0) - $cx0) * 100) / 100.0 }]
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $tm1_width -spacing $tm1_spacing \
  -pitch [expr { $cx1 - $cx0 }] -offset $tm1_offset -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# ---- macro grid -----------------------------------------------------------------------------
define_pdn_grid -name {macro} -voltage_domains {CORE} -macro \
  -instances $::env(ERAS_MACRO_INSTANCE) -grid_over_boundary
add_pdn_stripe -grid {macro} -layer {Metal3} -width {0.8} -spacing {0.8} -pitch {3.2} -offset {0.8}
add_pdn_connect -grid {macro} -layers {Metal2 Metal3}
add_pdn_connect -grid {macro} -layers {Metal3 TopMetal1}
