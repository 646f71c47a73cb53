# =============================================================================
# sta.tcl          one-corner sign-off timing of the routed controller
# =============================================================================

foreach name {CORNER LIB ODB SPEF SDC REPORT} {
    if {![info exists ::env(KEDRI_STA_$name)] || $::env(KEDRI_STA_$name) eq ""} {
        puts stderr "sta.tcl: KEDRI_STA_$name is not set"
        exit 1
    }
}
set corner $::env(KEDRI_STA_CORNER)
set report $::env(KEDRI_STA_REPORT)

# -----------------------------------------------------------------------------
# Design and constraints
# -----------------------------------------------------------------------------
# Only this corner's Liberty is read, so no clock latency or repair of the
# other corner mixes into the result.

read_liberty $::env(KEDRI_STA_LIB)
read_db      $::env(KEDRI_STA_ODB)
read_sdc     $::env(KEDRI_STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(KEDRI_STA_SPEF)

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# -----------------------------------------------------------------------------
# Annotation
# -----------------------------------------------------------------------------
# A driver that the SPEF misses is timed with no wire at all. Only drivers
# without a load may be missed (a CTS dummy load, a tie cell's unused side,
# an unused half-adder output).

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation

set missed 0
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> pin_name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
    if {[llength $loads] + [llength $ports] > 0} {
        puts stderr "sta.tcl: driver $pin_name has loads but no parasitics"
        incr missed
    }
}
if {$missed > 0} {
    exit 1
}

# -----------------------------------------------------------------------------
# Constraint check
# -----------------------------------------------------------------------------
# An unclocked register or an unconstrained port would drop out of the
# worst slack, so any finding here stops the run.

sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
    puts stderr "sta.tcl: check_setup at corner $corner:\n$findings"
    exit 1
}

# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew capacitance} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew capacitance} -digits 4

# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# An unconstrained design reports an infinite slack, never a pass.

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "sta.tcl: no constrained path at corner $corner (slack $value)"
        exit 1
    }
}

# The count leaves out fill (CORE SPACER), well taps (CORE WELLTAP) and
# decaps, which sky130 declares as plain CORE cells.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    if {[string match *__decap_* [$master getName]]} {
        continue
    }
    incr cells
}
set core  [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]

set out [open $report w]
puts $out [format "%-14s %s"   corner        $corner]
puts $out [format "%-14s %.4f" setup_ns      $setup]
puts $out [format "%-14s %.4f" hold_ns       $hold]
puts $out [format "%-14s %d"   cells         $cells]
puts $out [format "%-14s %.2f" core_area_um2 $core_area]
close $out
