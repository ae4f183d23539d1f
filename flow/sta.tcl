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

set figures [open $out w]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $figures "unclocked_register_pins = $unclocked"
puts $figures "check_setup_clean = $clean"
close $figures
