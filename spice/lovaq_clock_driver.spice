* ============================================================================
* lovaq_clock_driver.spice : complementary slice clocks and logic clock
* ============================================================================

.subckt lovaq_clock_driver clk_in clk clkb clk_logic vdd vss

* ----------------------------------------------------------------------------
* CLK chain, four inversions
* ----------------------------------------------------------------------------
* small input stages keep the load on the 200 ohm source near 10 fF
XN1C c1  clk_in vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XP1C c1  clk_in vdd vdd sg13_lv_pmos w=3.2u  l=0.13u ng=1
* fanout of five
XN2C c2  c1     vss vss sg13_lv_nmos w=6u    l=0.13u ng=2
XP2C c2  c1     vdd vdd sg13_lv_pmos w=12.7u l=0.13u ng=3
* predriver, fanout of four into the final stage
XN3C c3  c2     vss vss sg13_lv_nmos w=30u   l=0.13u ng=6
XP3C c3  c2     vdd vdd sg13_lv_pmos w=64u   l=0.13u ng=13
* Sized first for the planned 2.3 pF a phase, with a pMOS ratio of 2.3 that
* evens the rising edge with the falling one. The slices now load CLK with
* 23 fF and CLKB with 19 fF each (0.55 and 0.49 pF with the line). A driver
* of half this size met every clock row, but with it the top transition of
* the ramp moved past full scale at ff_cold, so this size stays.
XN4C clk c3     vss vss sg13_lv_nmos w=120u  l=0.13u ng=24
XP4C clk c3     vdd vdd sg13_lv_pmos w=276u  l=0.13u ng=55

* ----------------------------------------------------------------------------
* CLKB chain, five inversions
* ----------------------------------------------------------------------------
* The extra inversion makes CLKB the complement of CLK. Each stage has a
* fanout near three, against four to five in the CLK chain, so both chains
* have the same delay from clk_in.
XN1B b1   clk_in vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XP1B b1   clk_in vdd vdd sg13_lv_pmos w=3.2u  l=0.13u ng=1
XN2B b2   b1     vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XP2B b2   b1     vdd vdd sg13_lv_pmos w=8.5u  l=0.13u ng=2
XN3B b3   b2     vss vss sg13_lv_nmos w=12u   l=0.13u ng=2
XP3B b3   b2     vdd vdd sg13_lv_pmos w=25.4u l=0.13u ng=5
XN4B b4   b3     vss vss sg13_lv_nmos w=44u   l=0.13u ng=9
XP4B b4   b3     vdd vdd sg13_lv_pmos w=93u   l=0.13u ng=19
* same final stage as CLK, although CLKB's load is now 0.8 times CLK's
XN5B clkb b4     vss vss sg13_lv_nmos w=120u  l=0.13u ng=24
XP5B clkb b4     vdd vdd sg13_lv_pmos w=276u  l=0.13u ng=55

* ----------------------------------------------------------------------------
* Crossing keepers
* ----------------------------------------------------------------------------
* 2.5 % of the final stages, enough to pull the crossing towards mid-rail
* without slowing the edges
XNKC clkb clk  vss vss sg13_lv_nmos w=3u    l=0.13u ng=1
XPKC clkb clk  vdd vdd sg13_lv_pmos w=6.4u  l=0.13u ng=1
XNKB clk  clkb vss vss sg13_lv_nmos w=3u    l=0.13u ng=1
XPKB clk  clkb vdd vdd sg13_lv_pmos w=6.4u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Logic clock
* ----------------------------------------------------------------------------
* in phase with CLK, for four flip-flop clock pins and their wire
XN1L l1        c2 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
XP1L l1        c2 vdd vdd sg13_lv_pmos w=2.1u  l=0.13u ng=1
XN2L clk_logic l1 vss vss sg13_lv_nmos w=4u    l=0.13u ng=1
XP2L clk_logic l1 vdd vdd sg13_lv_pmos w=8.5u  l=0.13u ng=2

* ----------------------------------------------------------------------------
* Internal wire loads
* ----------------------------------------------------------------------------
XWC1 c1 vss cparasitic c=1f
XWC2 c2 vss cparasitic c=2f
XWC3 c3 vss cparasitic c=5f
XWB1 b1 vss cparasitic c=1f
XWB2 b2 vss cparasitic c=1f
XWB3 b3 vss cparasitic c=2f
XWB4 b4 vss cparasitic c=5f
XWL1 l1 vss cparasitic c=1f

.ends lovaq_clock_driver
