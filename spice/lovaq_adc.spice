* ============================================================================
* lovaq_adc.spice : 4-bit flash converter, slices, ladder and clocks
* ============================================================================

.subckt lovaq_adc vin clk_in vrefp vrefn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 clk_logic vdd vss

* Wire loads are estimates for a row of 15 slices at a 30 um pitch, slice 8 at
* the centre, with the ladder's taps alongside and the encoder 50 um off the
* row centre. Metal resistance is a plain resistor, since the kit has no wire
* resistor model. Per-um figures, with coupling to neighbours in the C:
*   line                        layer       width    R/um         C/um
*   CLK, CLKB                   TopMetal1   5 um     3.6 mohm     0.20 fF
*   vin                         Metal3      2 um     44 mohm      0.15 fF
*   taps, q, clk_logic          Metal2/3    0.5 um   176 mohm     0.12 fF

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------
XCLOCK clk_pin clk_drv clkb_drv clk_logic_drv vdd vss lovaq_clock_driver
XWIN   clk_in  vss cparasitic c=5f
RIN    clk_in  clk_pin 1

* clk_logic, 100 um to the output register
RLOG   clk_logic_drv clk_logic 17.6
XWLOG1 clk_logic_drv vss cparasitic c=6f
XWLOG2 clk_logic     vss cparasitic c=6f

* ----------------------------------------------------------------------------
* Clock lines
* ----------------------------------------------------------------------------
XCLKLINE  clk_drv  clk_s1  clk_s2  clk_s3  clk_s4  clk_s5  clk_s6  clk_s7
+ clk_s8  clk_s9  clk_s10  clk_s11  clk_s12  clk_s13  clk_s14  clk_s15  vss
+ lovaq_clock_line
XCLKBLINE clkb_drv clkb_s1 clkb_s2 clkb_s3 clkb_s4 clkb_s5 clkb_s6 clkb_s7
+ clkb_s8 clkb_s9 clkb_s10 clkb_s11 clkb_s12 clkb_s13 clkb_s14 clkb_s15 vss
+ lovaq_clock_line

* ----------------------------------------------------------------------------
* Input line
* ----------------------------------------------------------------------------
* 100 um feed to the row centre, then 30 um segments
RVF    vin   vin8  4.4
XVF1   vin   vss cparasitic c=7.5f
XVF2   vin8  vss cparasitic c=7.5f

RV7    vin8  vin7  1.32
RV6    vin7  vin6  1.32
RV5    vin6  vin5  1.32
RV4    vin5  vin4  1.32
RV3    vin4  vin3  1.32
RV2    vin3  vin2  1.32
RV1    vin2  vin1  1.32
RV9    vin8  vin9  1.32
RV10   vin9  vin10 1.32
RV11   vin10 vin11 1.32
RV12   vin11 vin12 1.32
RV13   vin12 vin13 1.32
RV14   vin13 vin14 1.32
RV15   vin14 vin15 1.32
XVC1   vin1  vss cparasitic c=4.5f
XVC2   vin2  vss cparasitic c=4.5f
XVC3   vin3  vss cparasitic c=4.5f
XVC4   vin4  vss cparasitic c=4.5f
XVC5   vin5  vss cparasitic c=4.5f
XVC6   vin6  vss cparasitic c=4.5f
XVC7   vin7  vss cparasitic c=4.5f
XVC9   vin9  vss cparasitic c=4.5f
XVC10  vin10 vss cparasitic c=4.5f
XVC11  vin11 vss cparasitic c=4.5f
XVC12  vin12 vss cparasitic c=4.5f
XVC13  vin13 vss cparasitic c=4.5f
XVC14  vin14 vss cparasitic c=4.5f
XVC15  vin15 vss cparasitic c=4.5f

* ----------------------------------------------------------------------------
* Reference ladder and tap lines
* ----------------------------------------------------------------------------
XLADDER vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vss lovaq_ladder

XROW   vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13
+ vin14 vin15 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 clk_s1 clk_s2 clk_s3 clk_s4 clk_s5 clk_s6 clk_s7 clk_s8
+ clk_s9 clk_s10 clk_s11 clk_s12 clk_s13 clk_s14 clk_s15 clkb_s1 clkb_s2
+ clkb_s3 clkb_s4 clkb_s5 clkb_s6 clkb_s7 clkb_s8 clkb_s9 clkb_s10 clkb_s11
+ clkb_s12 clkb_s13 clkb_s14 clkb_s15 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10
+ qs11 qs12 qs13 qs14 qs15 vdd vss lovaq_slice_row

* ----------------------------------------------------------------------------
* Output lines to the encoder
* ----------------------------------------------------------------------------
* 50 um plus the slice's distance from the row centre, half the C at each end
RQ1    qs1  q1  45.8
RQ2    qs2  q2  40.5
RQ3    qs3  q3  35.2
RQ4    qs4  q4  29.9
RQ5    qs5  q5  24.6
RQ6    qs6  q6  19.4
RQ7    qs7  q7  14.1
RQ8    qs8  q8  8.8
RQ9    qs9  q9  14.1
RQ10   qs10 q10 19.4
RQ11   qs11 q11 24.6
RQ12   qs12 q12 29.9
RQ13   qs13 q13 35.2
RQ14   qs14 q14 40.5
RQ15   qs15 q15 45.8
XQS1   qs1  vss cparasitic c=15.6f
XQS2   qs2  vss cparasitic c=13.8f
XQS3   qs3  vss cparasitic c=12f
XQS4   qs4  vss cparasitic c=10.2f
XQS5   qs5  vss cparasitic c=8.4f
XQS6   qs6  vss cparasitic c=6.6f
XQS7   qs7  vss cparasitic c=4.8f
XQS8   qs8  vss cparasitic c=3f
XQS9   qs9  vss cparasitic c=4.8f
XQS10  qs10 vss cparasitic c=6.6f
XQS11  qs11 vss cparasitic c=8.4f
XQS12  qs12 vss cparasitic c=10.2f
XQS13  qs13 vss cparasitic c=12f
XQS14  qs14 vss cparasitic c=13.8f
XQS15  qs15 vss cparasitic c=15.6f
XQE1   q1   vss cparasitic c=15.6f
XQE2   q2   vss cparasitic c=13.8f
XQE3   q3   vss cparasitic c=12f
XQE4   q4   vss cparasitic c=10.2f
XQE5   q5   vss cparasitic c=8.4f
XQE6   q6   vss cparasitic c=6.6f
XQE7   q7   vss cparasitic c=4.8f
XQE8   q8   vss cparasitic c=3f
XQE9   q9   vss cparasitic c=4.8f
XQE10  q10  vss cparasitic c=6.6f
XQE11  q11  vss cparasitic c=8.4f
XQE12  q12  vss cparasitic c=10.2f
XQE13  q13  vss cparasitic c=12f
XQE14  q14  vss cparasitic c=13.8f
XQE15  q15  vss cparasitic c=15.6f

.ends lovaq_adc

* ----------------------------------------------------------------------------
* Row of slices
* ----------------------------------------------------------------------------

* The slices with their tap lines and feed resistors, shared by the analog
* top and the ladder bench so that both load the ladder alike.
.subckt lovaq_slice_row vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10
+ vin11 vin12 vin13 vin14 vin15 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 clk_s1 clk_s2 clk_s3 clk_s4 clk_s5
+ clk_s6 clk_s7 clk_s8 clk_s9 clk_s10 clk_s11 clk_s12 clk_s13 clk_s14 clk_s15
+ clkb_s1 clkb_s2 clkb_s3 clkb_s4 clkb_s5 clkb_s6 clkb_s7 clkb_s8 clkb_s9
+ clkb_s10 clkb_s11 clkb_s12 clkb_s13 clkb_s14 clkb_s15 qs1 qs2 qs3 qs4 qs5
+ qs6 qs7 qs8 qs9 qs10 qs11 qs12 qs13 qs14 qs15 vdd vss

* 20 um from each tap to its slice
RT1    tap1  line1  3.5
RT2    tap2  line2  3.5
RT3    tap3  line3  3.5
RT4    tap4  line4  3.5
RT5    tap5  line5  3.5
RT6    tap6  line6  3.5
RT7    tap7  line7  3.5
RT8    tap8  line8  3.5
RT9    tap9  line9  3.5
RT10   tap10 line10 3.5
RT11   tap11 line11 3.5
RT12   tap12 line12 3.5
RT13   tap13 line13 3.5
RT14   tap14 line14 3.5
RT15   tap15 line15 3.5

* Tap feed resistors. Every slice kicks its inputs at the clock edge. On vin
* the kick of 15 slices meets the 250 ohm source, about 3.75 kohm for each
* slice, while a bare tap would see its 0.35 pF and turn the kick into a
* differential error of up to 200 mV at the top of the range. A matching
* 3.75 kohm in front of each slice's inn makes the kick common mode, so the
* slice decides on the input as it was before the edge.
XRF1   line1  ref1  vss rppd w=0.5u l=6.94u b=0
XRF2   line2  ref2  vss rppd w=0.5u l=6.94u b=0
XRF3   line3  ref3  vss rppd w=0.5u l=6.94u b=0
XRF4   line4  ref4  vss rppd w=0.5u l=6.94u b=0
XRF5   line5  ref5  vss rppd w=0.5u l=6.94u b=0
XRF6   line6  ref6  vss rppd w=0.5u l=6.94u b=0
XRF7   line7  ref7  vss rppd w=0.5u l=6.94u b=0
XRF8   line8  ref8  vss rppd w=0.5u l=6.94u b=0
XRF9   line9  ref9  vss rppd w=0.5u l=6.94u b=0
XRF10  line10 ref10 vss rppd w=0.5u l=6.94u b=0
XRF11  line11 ref11 vss rppd w=0.5u l=6.94u b=0
XRF12  line12 ref12 vss rppd w=0.5u l=6.94u b=0
XRF13  line13 ref13 vss rppd w=0.5u l=6.94u b=0
XRF14  line14 ref14 vss rppd w=0.5u l=6.94u b=0
XRF15  line15 ref15 vss rppd w=0.5u l=6.94u b=0

XTC1   ref1  vss cparasitic c=2.4f
XTC2   ref2  vss cparasitic c=2.4f
XTC3   ref3  vss cparasitic c=2.4f
XTC4   ref4  vss cparasitic c=2.4f
XTC5   ref5  vss cparasitic c=2.4f
XTC6   ref6  vss cparasitic c=2.4f
XTC7   ref7  vss cparasitic c=2.4f
XTC8   ref8  vss cparasitic c=2.4f
XTC9   ref9  vss cparasitic c=2.4f
XTC10  ref10 vss cparasitic c=2.4f
XTC11  ref11 vss cparasitic c=2.4f
XTC12  ref12 vss cparasitic c=2.4f
XTC13  ref13 vss cparasitic c=2.4f
XTC14  ref14 vss cparasitic c=2.4f
XTC15  ref15 vss cparasitic c=2.4f

* comparator slices
XSLICE1  vin1  ref1  clk_s1  clkb_s1  qs1  qb1  vdd vss lovaq_comparator
XSLICE2  vin2  ref2  clk_s2  clkb_s2  qs2  qb2  vdd vss lovaq_comparator
XSLICE3  vin3  ref3  clk_s3  clkb_s3  qs3  qb3  vdd vss lovaq_comparator
XSLICE4  vin4  ref4  clk_s4  clkb_s4  qs4  qb4  vdd vss lovaq_comparator
XSLICE5  vin5  ref5  clk_s5  clkb_s5  qs5  qb5  vdd vss lovaq_comparator
XSLICE6  vin6  ref6  clk_s6  clkb_s6  qs6  qb6  vdd vss lovaq_comparator
XSLICE7  vin7  ref7  clk_s7  clkb_s7  qs7  qb7  vdd vss lovaq_comparator
XSLICE8  vin8  ref8  clk_s8  clkb_s8  qs8  qb8  vdd vss lovaq_comparator
XSLICE9  vin9  ref9  clk_s9  clkb_s9  qs9  qb9  vdd vss lovaq_comparator
XSLICE10 vin10 ref10 clk_s10 clkb_s10 qs10 qb10 vdd vss lovaq_comparator
XSLICE11 vin11 ref11 clk_s11 clkb_s11 qs11 qb11 vdd vss lovaq_comparator
XSLICE12 vin12 ref12 clk_s12 clkb_s12 qs12 qb12 vdd vss lovaq_comparator
XSLICE13 vin13 ref13 clk_s13 clkb_s13 qs13 qb13 vdd vss lovaq_comparator
XSLICE14 vin14 ref14 clk_s14 clkb_s14 qs14 qb14 vdd vss lovaq_comparator
XSLICE15 vin15 ref15 clk_s15 clkb_s15 qs15 qb15 vdd vss lovaq_comparator

.ends lovaq_slice_row

* ----------------------------------------------------------------------------
* Clock line model
* ----------------------------------------------------------------------------

* One phase on TopMetal1, fed to the row centre and dropped to each slice.
* The clock driver bench uses it too.
.subckt lovaq_clock_line drive s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ s15 vss

* 150 um feed from the driver to the row centre
RF     drive n8    0.54
XCF1   drive vss cparasitic c=15f
XCF2   n8    vss cparasitic c=15f

* 30 um segments either side of the centre
R7     n8    n7    0.108
R6     n7    n6    0.108
R5     n6    n5    0.108
R4     n5    n4    0.108
R3     n4    n3    0.108
R2     n3    n2    0.108
R1     n2    n1    0.108
R9     n8    n9    0.108
R10    n9    n10   0.108
R11    n10   n11   0.108
R12    n11   n12   0.108
R13    n12   n13   0.108
R14    n13   n14   0.108
R15    n14   n15   0.108
XC1    n1    vss cparasitic c=6f
XC2    n2    vss cparasitic c=6f
XC3    n3    vss cparasitic c=6f
XC4    n4    vss cparasitic c=6f
XC5    n5    vss cparasitic c=6f
XC6    n6    vss cparasitic c=6f
XC7    n7    vss cparasitic c=6f
XC9    n9    vss cparasitic c=6f
XC10   n10   vss cparasitic c=6f
XC11   n11   vss cparasitic c=6f
XC12   n12   vss cparasitic c=6f
XC13   n13   vss cparasitic c=6f
XC14   n14   vss cparasitic c=6f
XC15   n15   vss cparasitic c=6f

* via stack and local Metal2 down to each slice
RD1    n1    s1    1
RD2    n2    s2    1
RD3    n3    s3    1
RD4    n4    s4    1
RD5    n5    s5    1
RD6    n6    s6    1
RD7    n7    s7    1
RD8    n8    s8    1
RD9    n9    s9    1
RD10   n10   s10   1
RD11   n11   s11   1
RD12   n12   s12   1
RD13   n13   s13   1
RD14   n14   s14   1
RD15   n15   s15   1
XD1    s1    vss cparasitic c=4f
XD2    s2    vss cparasitic c=4f
XD3    s3    vss cparasitic c=4f
XD4    s4    vss cparasitic c=4f
XD5    s5    vss cparasitic c=4f
XD6    s6    vss cparasitic c=4f
XD7    s7    vss cparasitic c=4f
XD8    s8    vss cparasitic c=4f
XD9    s9    vss cparasitic c=4f
XD10   s10   vss cparasitic c=4f
XD11   s11   vss cparasitic c=4f
XD12   s12   vss cparasitic c=4f
XD13   s13   vss cparasitic c=4f
XD14   s14   vss cparasitic c=4f
XD15   s15   vss cparasitic c=4f

.ends lovaq_clock_line
