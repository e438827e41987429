# ============================================================================
# power.tcl : OpenSTA power of the synthesised encoder
# ============================================================================

read_liberty $::env(LOVAQ_LIBERTY)
read_verilog $::env(LOVAQ_NETLIST)
link_design lovaq_encoder

create_clock -name clk_logic -period $::env(LOVAQ_PERIOD_NS) [get_ports clk]

# Activity in transitions per clock cycle on every thermometer input; the
# reset is static during conversion.
set_power_activity -input -activity $::env(LOVAQ_ACTIVITY)
set_power_activity -input_ports [get_ports rst_n] -activity 0

report_power -digits 6
