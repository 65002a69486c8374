# ==========================================================================
# report.tcl - routed slack at one corner and route DRC of plasd2_logic
# ==========================================================================
# Reads the routed database with the Liberty of one corner, as sign-off
# times one corner at a time. The caller sets PLASD2_LOGIC_ODB, _SDC, _LIBERTY,
# _CORNER, _RCX and _WORK, and _DRC to 1 to count route DRC markers as well.
foreach name {ODB SDC LIBERTY CORNER RCX WORK DRC} {
    set $name $::env(PLASD2_LOGIC_$name)
}

read_db      $ODB
read_liberty $LIBERTY

# --------------------------------------------------------------------------
# Core area
# --------------------------------------------------------------------------
set block [ord::get_db_block]
set core  [$block getCoreArea]
set dbu   [$block getDbUnitsPerMicron]
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]]"

# --------------------------------------------------------------------------
# Route DRC
# --------------------------------------------------------------------------
# check_drc writes one 'violation type' entry for each marker.
if {$DRC} {
    set report $WORK/route_drc.rpt
    drt::check_drc -output_file $report
    set violations 0
    set file [open $report r]
    foreach line [split [read $file] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr violations
        }
    }
    close $file
    puts "route_violations = $violations"
}

# --------------------------------------------------------------------------
# Parasitics
# --------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $RCX
write_spef $WORK/plasd2_logic_$CORNER.spef
read_spef  $WORK/plasd2_logic_$CORNER.spef

# --------------------------------------------------------------------------
# Timing with a 5 % derate
# --------------------------------------------------------------------------
read_sdc $SDC
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

puts "setup_slack_ns_$CORNER = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns_$CORNER = [format %.4f [sta::worst_slack -min]]"
