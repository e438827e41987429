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

* clock pins of the 14 idle slices, encoder inputs on q and qb
.include slice_loads.spice

* ----------------------------------------------------------------------------
* Input through the 4 kohm sources
* ----------------------------------------------------------------------------
Vinp   srcp 0 {vcm+vdiff/2}
Vinn   srcn 0 {vcm-vdiff/2}
Rinp   srcp inp 4k
Rinn   srcn inn 4k

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
Xdut   inp inn clk clkb q qb vdd vss lovaq_comparator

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
