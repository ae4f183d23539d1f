set reference_period 20.0
set count_period 1.6
set port_delay [expr {0.3 * $reference_period}]

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name cnt_clk -period $count_period [get_ports cnt_clk]

# ripple clocks of the counter front end, created once the tree is built
# because the tree builder crashes on a generated clock at a register's output
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name toggle_clk -source [get_ports cnt_clk] -divide_by 2 \
        [get_pins {counter.toggle$*/Q}]
    # johnson[1] rises on a falling edge of toggle and falls two toggle periods later
    create_generated_clock -name johnson_clk -source [get_pins {counter.toggle$*/Q}] \
        -master_clock toggle_clk -edges {2 6 10} [get_pins {counter.johnson[1]$*/Q}]
}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# ports
set inputs [get_ports {psel penable pwrite paddr* pwdata* cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $port_delay $outputs
set_output_delay -clock clk -min 0 $outputs

# The DAC's lines must switch together, so every one of them arrives within
# one window after the clock edge. One window serves both Liberty corners, so
# it spans the fast corner's earliest and the slow corner's latest arrival. Its
# late end sits just above the slow corner's lines, so that repair upsizes the
# slowest of them, and the spread that results is read in the STA script.
set dac_lines [get_ports {dac_coarse* dac_track*}]
set dac_earliest 0.5
set dac_latest 3.5
set_output_delay -clock clk -max [expr {$reference_period - $dac_latest}] $dac_lines
set_output_delay -clock clk -min [expr {-$dac_earliest}] $dac_lines

# exceptions name register pins, because the flow names tie cells after the
# register they feed and a cell pattern would take those in
set gate [get_pins {counter.gate$*/CLK}]
set gate_first [get_pins {counter.gate_sync[0]$*/D}]
set gate_last [get_pins {counter.gate_sync[1]$*/CLK}]
set running_first [get_pins {counter.running_sync[0]$*/D}]
set count_stages [get_pins {counter.toggle$*/CLK counter.johnson*/CLK_N counter.upper*/CLK_N}]
set count_readers [get_pins {counter.start_value*/D counter.count*/D}]
set release [get_pins {reset_sync[1]$*/CLK}]
set front_end_resets [get_pins {counter.gate_sync*/RESET_B counter.toggle$*/RESET_B counter.johnson*/RESET_B counter.upper*/RESET_B}]
set reset_first [get_pins {reset_sync*/RESET_B}]

# the window gate enters cnt_clk through gate_sync, and the gate comes back to ref through running_sync
set_max_delay -ignore_clock_latency $count_period -from $gate -to $gate_first
set_false_path -hold -from $gate -to $gate_first
set_max_delay -ignore_clock_latency $count_period -from $gate_last -to $running_first
set_false_path -hold -from $gate_last -to $running_first

# the count is read on ref four cycles after the gate closes, or before it opens, so it is static when read
set_max_delay -ignore_clock_latency $reference_period -from $count_stages -to $count_readers
set_false_path -hold -from $count_stages -to $count_readers
# toggle and johnson[1] also reach the readers as data straight from their clock sources
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set ripple_clocks [get_clocks {toggle_clk johnson_clk}]
    set_max_delay -ignore_clock_latency $reference_period -from $ripple_clocks -to $count_readers
    set_false_path -hold -from $ripple_clocks -to $count_readers
}

# reset is released with the gate closed, when the front end's next state is its reset state
set_max_delay -ignore_clock_latency $reference_period -from $release -to $front_end_resets
set_false_path -hold -from $release -to $front_end_resets

# rst_n asserts at any time, and reset_sync retimes its release to ref
set_max_delay $reference_period -from [get_ports rst_n] -to $reset_first
set_false_path -hold -from [get_ports rst_n]
