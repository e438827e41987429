# ============================================================================
# power.tcl : routed encoder power at typical
# ============================================================================

read_liberty $::env(LOVAQ_LIBERTY)
read_verilog $::env(LOVAQ_NETLIST)
link_design lovaq_encoder
read_spef $::env(LOVAQ_SPEF)
read_sdc $::env(LOVAQ_SDC)
set_propagated_clock [all_clocks]

# Power is a typical figure, so the timing derates are taken out again.
unset_timing_derate

# Activity in transitions per clock cycle on every thermometer input; the
# reset is static during conversion.
set_power_activity -input -activity $::env(LOVAQ_ACTIVITY)
set_power_activity -input_ports [get_ports rst_n] -activity 0

report_power -digits 6
