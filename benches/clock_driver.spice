* Lovaq clock driver edges, skews and power
* ============================================================================
* clock_driver.spice : clock driver on the converter's clock lines
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_ladder.spice
.include ../spice/lovaq_clock_driver.spice
.include ../spice/lovaq_adc.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3 fsample=250e6

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The driver has a supply of its own, so its power is measured apart from
* the slices' power.
Vclock vdd_clock 0 {vdd}
Vslice vdd_slice 0 {vdd}
Vss    vss       0 0

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
* 100 ps from 10 to 90 %, through the 200 ohm source
Vclk   clk_src 0 pulse(0 {vdd} {0.25/fsample} 125p 125p {0.5/fsample-125p} {1/fsample})
Rclk   clk_src clk_in 200

* ----------------------------------------------------------------------------
* Driver and the converter's clock wiring
* ----------------------------------------------------------------------------
XWIN   clk_in vss cparasitic c=5f
Rpin   clk_in clk_pin 1
Xdrive clk_pin clk_drv clkb_drv clk_logic_drv vdd_clock vss lovaq_clock_driver

Xclkline  clk_drv  clk1  clk2  clk3  clk4  clk5  clk6  clk7  clk8  clk9  clk10
+ clk11  clk12  clk13  clk14  clk15  vss lovaq_clock_line
Xclkbline clkb_drv clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10
+ clkb11 clkb12 clkb13 clkb14 clkb15 vss lovaq_clock_line

* clk_logic line and the output register's four clock pins
RLOG   clk_logic_drv clk_logic 17.6
XWLOG1 clk_logic_drv vss cparasitic c=6f
XWLOG2 clk_logic     vss cparasitic c=6f
XREG0  code0 coden0 clk_logic vss vdd_slice vdd_slice vss sg13g2_dfrbp_1
XREG1  code1 coden1 clk_logic vss vdd_slice vdd_slice vss sg13g2_dfrbp_1
XREG2  code2 coden2 clk_logic vss vdd_slice vdd_slice vss sg13g2_dfrbp_1
XREG3  code3 coden3 clk_logic vss vdd_slice vdd_slice vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Slices with a quiet input
* ----------------------------------------------------------------------------
* vin sits between taps 8 and 9 behind the converter's 250 ohm source, so
* every slice decides firmly and its clock pins load the lines as in use.
Vin    vin_src 0 {(vrefn+vrefp)/2+18.75m}
Rvin   vin_src vin 250
Vrefp  refp_src 0 {vrefp}
Vrefn  refn_src 0 {vrefn}
Rrefp  refp_src refp 10
Rrefn  refn_src refn 10
Xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vss lovaq_ladder

Xslice1  vin tap1  clk1  clkb1  q1  qb1  vdd_slice vss lovaq_comparator
Xslice2  vin tap2  clk2  clkb2  q2  qb2  vdd_slice vss lovaq_comparator
Xslice3  vin tap3  clk3  clkb3  q3  qb3  vdd_slice vss lovaq_comparator
Xslice4  vin tap4  clk4  clkb4  q4  qb4  vdd_slice vss lovaq_comparator
Xslice5  vin tap5  clk5  clkb5  q5  qb5  vdd_slice vss lovaq_comparator
Xslice6  vin tap6  clk6  clkb6  q6  qb6  vdd_slice vss lovaq_comparator
Xslice7  vin tap7  clk7  clkb7  q7  qb7  vdd_slice vss lovaq_comparator
Xslice8  vin tap8  clk8  clkb8  q8  qb8  vdd_slice vss lovaq_comparator
Xslice9  vin tap9  clk9  clkb9  q9  qb9  vdd_slice vss lovaq_comparator
Xslice10 vin tap10 clk10 clkb10 q10 qb10 vdd_slice vss lovaq_comparator
Xslice11 vin tap11 clk11 clkb11 q11 qb11 vdd_slice vss lovaq_comparator
Xslice12 vin tap12 clk12 clkb12 q12 qb12 vdd_slice vss lovaq_comparator
Xslice13 vin tap13 clk13 clkb13 q13 qb13 vdd_slice vss lovaq_comparator
Xslice14 vin tap14 clk14 clkb14 q14 qb14 vdd_slice vss lovaq_comparator
Xslice15 vin tap15 clk15 clkb15 q15 qb15 vdd_slice vss lovaq_comparator

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Six cycles, of which the last three are measured
.csparam tstop={6/fsample}

.control
save time v(clk_in) v(clk_logic) v(vdd_clock) i(vclock)
+ v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8)
+ v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15)
+ v(clkb1) v(clkb2) v(clkb3) v(clkb4) v(clkb5) v(clkb6) v(clkb7) v(clkb8)
+ v(clkb9) v(clkb10) v(clkb11) v(clkb12) v(clkb13) v(clkb14) v(clkb15)
tran 1p $&tstop 0 5p
write clock_driver.raw
.endc

.end
