* A slice netlist that still holds an estimated wire load, which has no layout
.subckt lovaq_comparator inp inn clk clkb q qb vdd vss
XMN1  fp    inp   tn    vss sg13_lv_nmos  w=20u   l=0.5u  ng=4
XW1   fp    vss cparasitic c=3f
.ends lovaq_comparator
