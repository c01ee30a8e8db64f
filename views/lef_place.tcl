# ==============================================================================
# lef_place.tcl    OpenROAD read and placement of the lvds_tx abstract
# ==============================================================================

# The abstract is named by checks/lef_read.tcl, and nothing is written
set tech_lef  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set block_lef $::env(ALAVEX_LEF)
set margin_um 20

read_lef $tech_lef
read_lef $block_lef

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set db     [ord::get_db]
set master [$db findMaster lvds_tx]
if {$master eq "NULL"} {
    error "lef_place: $block_lef has no MACRO lvds_tx"
}

set chip   [odb::dbChip_create $db [$db getTech]]
set block  [odb::dbBlock_create $chip lvds_tx_top]
set unit   [$block getDbUnitsPerMicron]
set margin [expr {round($margin_um * $unit)}]
set width  [expr {[$master getWidth] + 2 * $margin}]
set height [expr {[$master getHeight] + 2 * $margin}]
$block setDieArea [odb::new_Rect 0 0 $width $height]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
set instance [odb::dbInst_create $block $master u_driver]
$instance setLocation $margin $margin
$instance setPlacementStatus FIRM

set box [$instance getBBox]
set die [$block getDieArea]
if {[$box xMin] < [$die xMin] || [$box yMin] < [$die yMin] || [$box xMax] > [$die xMax] || [$box yMax] > [$die yMax]} {
    error "lef_place: u_driver lies outside the die"
}

set pins [llength [$master getMTerms]]
puts [format "placed u_driver (%s, CLASS %s, %d pins) at (%.3f, %.3f) to (%.3f, %.3f) in a die of %.3f by %.3f um" \
    [$master getName] [$master getType] $pins \
    [expr {double([$box xMin]) / $unit}] [expr {double([$box yMin]) / $unit}] \
    [expr {double([$box xMax]) / $unit}] [expr {double([$box yMax]) / $unit}] \
    [expr {double($width) / $unit}] [expr {double($height) / $unit}]]
