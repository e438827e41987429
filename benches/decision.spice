* Lovaq comparator decision time at 1 mV
* ============================================================================
* decision.spice : decision time of one slice in the converter's clocking
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_clock_driver.spice

.param vcm=0.6 vdd=1.2 fsample=250e6
.param vdiff=1m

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
* Input, sign alternating every cycle
* ----------------------------------------------------------------------------
* The sign changes at the falling edge of clk_in, so that each decision
* sees an input settled over the whole reset half period.
Vinp   srcp 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} {0.75/fsample} 50p 50p {1/fsample-50p} {2/fsample})
Vinn   srcn 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} {0.75/fsample} 50p 50p {1/fsample-50p} {2/fsample})
Rinp   srcp inp 4k
Rinn   srcn inn 4k

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
Xdut   inp inn clk clkb q qb vdd vss lovaq_comparator

* The SR latch powers up in an undefined state, so it starts with q low
.ic v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Four decisions at 1 mV, then four at 100 mV for the fastest decision
.csparam tstop={4.1/fsample}

.control
save v(clk) v(q) v(srcp) v(srcn) v(vdd)
tran 5p $&tstop
write decision.raw v(clk) v(q) v(srcp) v(srcn) v(vdd)
alterparam vdiff = 100m
reset
save v(clk) v(q) v(srcp) v(srcn) v(vdd)
tran 5p $&tstop
write decision_fast.raw v(clk) v(q) v(srcp) v(srcn) v(vdd)
.endc

.end
