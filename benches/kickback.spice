* Lovaq comparator kickback into a 4 kohm source
* ============================================================================
* kickback.spice : input disturbance of one slice at 10 mV
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_clock_driver.spice

.param vcm=0.6 vdd=1.2 fsample=250e6
.param vdiff=10m

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vss    vss    0 0
Vclk   clk_src 0 pulse(0 {vdd} {0.25/fsample} 100p 100p {0.5/fsample-100p} {1/fsample})
Rclk   clk_src clk_in 200
Xdrive clk_in clk clkb clk_logic vdd vss lovaq_clock_driver

* clock line along the row of slices
XCclk  clk  vss cparasitic c=200f
XCclkb clkb vss cparasitic c=200f

* ----------------------------------------------------------------------------
* Input through the 4 kohm sources
* ----------------------------------------------------------------------------
Vinp   srcp 0 {vcm+vdiff/2}
Vinn   srcn 0 {vcm-vdiff/2}
Rinp   srcp inp 4k
Rinn   srcn inn 4k

* ----------------------------------------------------------------------------
* Slice under test and its loads
* ----------------------------------------------------------------------------
Xdut   inp inn clk clkb q qb vdd vss lovaq_comparator

* three majority-gate inputs of the encoder on each output
XLq1   yq1  q  vdd vdd vss sg13g2_nand2_1
XLq2   yq2  q  vdd vdd vss sg13g2_nand2_1
XLq3   yq3  q  vdd vdd vss sg13g2_nand2_1
XLqb1  yqb1 qb vdd vdd vss sg13g2_nand2_1
XLqb2  yqb2 qb vdd vdd vss sg13g2_nand2_1
XLqb3  yqb3 qb vdd vdd vss sg13g2_nand2_1
XCq    q    vss cparasitic c=5f
XCqb   qb   vss cparasitic c=5f

* ----------------------------------------------------------------------------
* Idle slices on the same clock
* ----------------------------------------------------------------------------
* Half decide high and half low, as in the converter with the input
* mid-range, and none sits metastable.
Vhigh  idle_high 0 {vcm+10m}
Vlow   idle_low  0 {vcm-10m}
Vmid   idle_mid  0 {vcm}
Xidle1  idle_high idle_mid clk clkb iq1  iqb1  vdd vss lovaq_comparator
Xidle2  idle_high idle_mid clk clkb iq2  iqb2  vdd vss lovaq_comparator
Xidle3  idle_high idle_mid clk clkb iq3  iqb3  vdd vss lovaq_comparator
Xidle4  idle_high idle_mid clk clkb iq4  iqb4  vdd vss lovaq_comparator
Xidle5  idle_high idle_mid clk clkb iq5  iqb5  vdd vss lovaq_comparator
Xidle6  idle_high idle_mid clk clkb iq6  iqb6  vdd vss lovaq_comparator
Xidle7  idle_high idle_mid clk clkb iq7  iqb7  vdd vss lovaq_comparator
Xidle8  idle_low  idle_mid clk clkb iq8  iqb8  vdd vss lovaq_comparator
Xidle9  idle_low  idle_mid clk clkb iq9  iqb9  vdd vss lovaq_comparator
Xidle10 idle_low  idle_mid clk clkb iq10 iqb10 vdd vss lovaq_comparator
Xidle11 idle_low  idle_mid clk clkb iq11 iqb11 vdd vss lovaq_comparator
Xidle12 idle_low  idle_mid clk clkb iq12 iqb12 vdd vss lovaq_comparator
Xidle13 idle_low  idle_mid clk clkb iq13 iqb13 vdd vss lovaq_comparator
Xidle14 idle_low  idle_mid clk clkb iq14 iqb14 vdd vss lovaq_comparator

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The third cycle is the settled one
.csparam tstop={3.5/fsample}

.control
save v(clk) v(inp) v(inn) v(srcp) v(srcn) v(vdd)
tran 5p $&tstop
write kickback.raw v(clk) v(inp) v(inn) v(srcp) v(srcn) v(vdd)
.endc

.end
