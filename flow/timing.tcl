# =============================================================================
# timing.tcl            routed sequencer timed at one Liberty corner
# =============================================================================

# Inputs
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF SEQUENCER_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF SEQUENCER_SDC} {
    if {![file readable $::env($name)]} {
        error "timing.tcl: $::env($name) cannot be read"
    }
}

# Design at one corner
# Only this corner's Liberty is loaded, so the strobe's latency and the
# decision it launches come from the same corner.
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set_cmd_units -time ns -capacitance pF

set gate [get_cells -quiet strobe_gate]
if {[llength $gate] != 1 || [get_property $gate ref_name] ne "sg13g2_lgcp_1"} {
    error "timing.tcl: the strobe clock gate sg13g2_lgcp_1 is missing from the routed design"
}

# Constraints, then parasitics
# The SPEF is read after the SDC because OpenSTA times a load set later
# against stale parasitics.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(TIMING_SPEF)

# Report
puts "corner $::env(TIMING_CORNER)"
puts "liberty [file tail $::env(TIMING_LIBERTY)]"
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_clock_properties
report_clock_latency
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
