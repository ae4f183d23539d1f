# one Liberty corner a session, so that no generated clock mixes the latencies of two corners
foreach name {MIXLOCK_LIB MIXLOCK_ODB MIXLOCK_SPEF MIXLOCK_SDC MIXLOCK_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set out $::env(MIXLOCK_OUT)

read_liberty $::env(MIXLOCK_LIB)
read_db $::env(MIXLOCK_ODB)
set ::clock_tree_built 1
read_sdc $::env(MIXLOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MIXLOCK_SPEF)

set clean [check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks]
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        incr unclocked
    }
}

# worst paths for the record
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out.setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $out.hold.rpt
report_checks -path_delay min_max -format end -group_path_count 5 -digits 3 > $out.groups.rpt
report_check_types -min_pulse_width -max_slew -max_capacitance -max_fanout -digits 3 > $out.checks.rpt

# Spread of the arrival times of a set of ports, and their earliest and latest
# arrival. The spread is taken among the late arrivals and among the early ones
# rather than across them, because the lines share the clock tree down to its
# last levels and a derate on that shared path moves every line alike.
proc arrival_spread {ports} {
    foreach delay {max min} {
        set latest($delay) -1e30
        set earliest($delay) 1e30
    }
    foreach port $ports {
        foreach delay {max min} {
            foreach edge {rise_to fall_to} {
                set ends [find_timing_paths -path_delay $delay -$edge $port]
                if {[llength $ends] != 1} {
                    puts stderr "sta.tcl: [llength $ends] $delay paths to [get_full_name $port]"
                    exit 1
                }
                set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
                set latest($delay) [expr {max($latest($delay), $arrival)}]
                set earliest($delay) [expr {min($earliest($delay), $arrival)}]
            }
        }
    }
    set spread [expr {max($latest(max) - $earliest(max), $latest(min) - $earliest(min))}]
    return [list [llength $ports] $spread $earliest(min) $latest(max)]
}

lassign [arrival_spread [get_ports {dac_coarse* dac_track*}]] dac_lines dac_skew dac_earliest dac_latest
lassign [arrival_spread [get_ports {dac_coarse*}]] coarse_lines coarse_skew

report_checks -path_delay min_max -to [get_ports {dac_coarse* dac_track*}] -format end -group_path_count 140 \
    -digits 3 > $out.dac.rpt

set figures [open $out w]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $figures "unclocked_register_pins = $unclocked"
puts $figures "check_setup_clean = $clean"
puts $figures "dac_lines = $dac_lines"
puts $figures "dac_skew_ps = [format %.1f [expr {1000 * $dac_skew}]]"
puts $figures "dac_earliest_ns = [format %.4f $dac_earliest]"
puts $figures "dac_latest_ns = [format %.4f $dac_latest]"
puts $figures "dac_coarse_lines = $coarse_lines"
puts $figures "dac_coarse_skew_ps = [format %.1f [expr {1000 * $coarse_skew}]]"
close $figures
