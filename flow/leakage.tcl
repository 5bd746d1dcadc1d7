# =============================================================================
# leakage.tcl           routed sequencer leakage at one Liberty corner
# =============================================================================

# Inputs
foreach name {LEAKAGE_LIBERTY LEAKAGE_ODB LEAKAGE_SPEF SEQUENCER_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "leakage.tcl: $name is not set or cannot be read"
    }
}

# Design
read_liberty $::env(LEAKAGE_LIBERTY)
read_db $::env(LEAKAGE_ODB)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(LEAKAGE_SPEF)

# Report
# Leakage is averaged over each cell's states as its Liberty weighs them,
# and the cells that the flow added (fill, taps, ties) are counted too.
puts "liberty [file tail $::env(LEAKAGE_LIBERTY)]"
report_power -digits 6
