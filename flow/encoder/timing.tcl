# ============================================================================
# timing.tcl : routed encoder slack at one library corner
# ============================================================================

read_liberty $::env(LOVAQ_LIBERTY)
read_verilog $::env(LOVAQ_NETLIST)
link_design lovaq_encoder
read_spef $::env(LOVAQ_SPEF)
read_sdc $::env(LOVAQ_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation

# Paths for reading, figures for the parser
set paths $::env(LOVAQ_PATHS)
report_checks -path_delay max -format full_clock_expanded -digits 4 >  $paths
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $paths
check_setup -verbose >> $paths

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
