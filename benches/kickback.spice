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

* The 14 idle slices are replaced by their clock-pin capacitance. One slice
* draws 18 fC from CLK and 45 fC from CLKB on each edge at 1.2 V, typical and
* vcm = 0.6 V (ideal clock sources, 80 ps edges), which is 15 fF and 38 fF;
* it varies by under 6 % over the three thresholds. Times 14, plus 200 fF of
* clock line on each phase.
XCclk  clk  vss cparasitic c=405f
XCclkb clkb vss cparasitic c=725f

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
