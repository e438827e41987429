# ============================================================================
# synth.tcl : encoder synthesis on sg13g2_stdcell for the power estimate
# ============================================================================

yosys -import

set liberty $::env(LOVAQ_LIBERTY)

# ----------------------------------------------------------------------------
# Read and map
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $::env(LOVAQ_RTL)
synth -top lovaq_encoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $::env(LOVAQ_NETLIST)
