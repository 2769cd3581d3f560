# chop_control, timed at 100 MHz (used at 50 MHz)
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {sample mode[*] rst_n}]
set outputs [get_ports {chop chop_state}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.1 [get_ports chop]
set_load 0.02 [get_ports chop_state]

# mean clock arrival at the registers, less the edge's own time
proc mean_latency {property edge} {
    set total 0.0
    set pins [all_registers -clock_pins]
    foreach pin $pins {
        set total [expr {$total + [get_property $pin $property]}]
    }
    return [expr {$total / [llength $pins] - $edge}]
}

# The ADC's registers, on the same tree as ours, launch sample, mode and rst_n on clk's
# falling edge and take chop_state on its rising edge. Once the tree is built, the port delays
# therefore count from the mean clock arrival at our registers (read the parasitics first).
set fall_max 0.0
set fall_min 0.0
set rise_max 0.0
set rise_min 0.0
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
    set fall_max [mean_latency arrival_max_fall [expr {$clk_period / 2}]]
    set fall_min [mean_latency arrival_min_fall [expr {$clk_period / 2}]]
    set rise_max [mean_latency arrival_max_rise 0.0]
    set rise_min [mean_latency arrival_min_rise 0.0]
}
set_input_delay -clock clk -clock_fall -max [expr {2.0 + $fall_max}] $inputs
set_input_delay -clock clk -clock_fall -min [expr {0.5 + $fall_min}] $inputs
set_output_delay -clock clk -max [expr {4.0 - $rise_min}] $outputs
set_output_delay -clock clk -min [expr {0.0 - $rise_max}] $outputs
