foreach name {MIXLOCK_LIB MIXLOCK_ODB MIXLOCK_SPEF MIXLOCK_VCD MIXLOCK_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "power.tcl: $name is not set"
        exit 1
    }
}
set out $::env(MIXLOCK_OUT)

read_liberty $::env(MIXLOCK_LIB)
read_db $::env(MIXLOCK_ODB)
read_spef $::env(MIXLOCK_SPEF)

# OpenSTA takes a clock pin's activity from its clock's period, not from the
# dump, so the timing constraints would count cnt_clk at 625 MHz and the ripple
# clocks as always running. A virtual clock leaves every pin to the dump.
create_clock -name activity -period 20.0
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

read_vcd -scope mixlock_ctrl $::env(MIXLOCK_VCD)

# register clock pins that the dump reached
set clock_pins 0
set clock_pins_vcd 0
foreach pin [all_registers -clock_pins] {
    incr clock_pins
    if {[lindex [get_property $pin activity] 2] eq "vcd"} {
        incr clock_pins_vcd
    }
}

report_activity_annotation > $out.annotation.rpt
report_power -digits 4 > $out.power.rpt

set figures [open $out w]
puts $figures "register_clock_pins = $clock_pins"
puts $figures "register_clock_pins_vcd = $clock_pins_vcd"
close $figures
