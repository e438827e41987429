# ============================================================================
# constraint.sdc : timing constraints of the encoder
# ============================================================================

current_design lovaq_encoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 4.0

# Latencies from the driver's input clk_in, printed by the clock driver bench
# at tt on the schematic: clock_latency_ps (232.1 ps) to CLK at the slices and
# clock_logic_latency_ps (254.35 ps) to clk_logic at this block's clk port.
# Both are typical figures and are used at the slow and fast corners as well.
set slice_latency 0.232
set logic_latency 0.254

create_clock -name clk_logic -period $clk_period [get_ports clk]
set_clock_latency -source $logic_latency [get_clocks clk_logic]

# ----------------------------------------------------------------------------
# Thermometer inputs
# ----------------------------------------------------------------------------
# A slice output changes one decision time after CLK reaches the slice, so the
# delays count from clk_in and hold the slices' latency as well. The minimum
# decision time lies below the fastest one at ff_cold.
set decision_min 0.1
set decision_max 1.5
set thermometer  [get_ports {therm[*]}]

set_input_delay -clock clk_logic -source_latency_included \
    -max [expr {$slice_latency + $decision_max}] $thermometer
set_input_delay -clock clk_logic -source_latency_included \
    -min [expr {$slice_latency + $decision_min}] $thermometer
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $thermometer

# ----------------------------------------------------------------------------
# Reset and outputs
# ----------------------------------------------------------------------------
# The register holds no state of its own (its D inputs depend on therm alone),
# so a release of rst_n near an edge costs at most the first code after reset.
set_false_path -from [get_ports rst_n]

# The code is read just before the next rising edge of clk_logic.
set_output_delay -clock clk_logic 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Derates and design rules
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
set_max_fanout 8 [current_design]
