* ============================================================================
* slice_loads.spice : clock and output loads of one slice in the converter
* ============================================================================

* ----------------------------------------------------------------------------
* Idle slices
* ----------------------------------------------------------------------------
* The 14 idle slices are replaced by their clock-pin capacitance. One
* extracted slice draws 65.0 fC from CLK and 50.5 fC from CLKB on each edge
* at 1.2 V, typical and vcm = 0.6 V (ideal clock sources, 80 ps edges),
* which is 54.2 fF and 42.1 fF. Times 14, plus 200 fF of clock line on each
* phase.
XCclk  clk  vss cparasitic c=958f
XCclkb clkb vss cparasitic c=789f

* ----------------------------------------------------------------------------
* Encoder inputs
* ----------------------------------------------------------------------------
* three majority-gate inputs of the encoder on each output
XLq1   yq1  q  vdd vdd vss sg13g2_nand2_1
XLq2   yq2  q  vdd vdd vss sg13g2_nand2_1
XLq3   yq3  q  vdd vdd vss sg13g2_nand2_1
XLqb1  yqb1 qb vdd vdd vss sg13g2_nand2_1
XLqb2  yqb2 qb vdd vdd vss sg13g2_nand2_1
XLqb3  yqb3 qb vdd vdd vss sg13g2_nand2_1
XCq    q    vss cparasitic c=5f
XCqb   qb   vss cparasitic c=5f
