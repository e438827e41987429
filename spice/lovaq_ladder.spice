* ============================================================================
* lovaq_ladder.spice : 16-segment reference ladder with tap decoupling
* ============================================================================

.subckt lovaq_ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 vss

* ----------------------------------------------------------------------------
* Segments, vrefp at the top
* ----------------------------------------------------------------------------
* 260 ohm/sq body over 0.18 sq plus two 11.7 ohm heads gives 70 ohm, low
* enough for the slowest mode to settle with the slices on the taps
XR16 vrefp tap15 vss rppd w=3u l=0.54u b=0
XR15 tap15 tap14 vss rppd w=3u l=0.54u b=0
XR14 tap14 tap13 vss rppd w=3u l=0.54u b=0
XR13 tap13 tap12 vss rppd w=3u l=0.54u b=0
XR12 tap12 tap11 vss rppd w=3u l=0.54u b=0
XR11 tap11 tap10 vss rppd w=3u l=0.54u b=0
XR10 tap10 tap9  vss rppd w=3u l=0.54u b=0
XR9  tap9  tap8  vss rppd w=3u l=0.54u b=0
XR8  tap8  tap7  vss rppd w=3u l=0.54u b=0
XR7  tap7  tap6  vss rppd w=3u l=0.54u b=0
XR6  tap6  tap5  vss rppd w=3u l=0.54u b=0
XR5  tap5  tap4  vss rppd w=3u l=0.54u b=0
XR4  tap4  tap3  vss rppd w=3u l=0.54u b=0
XR3  tap3  tap2  vss rppd w=3u l=0.54u b=0
XR2  tap2  tap1  vss rppd w=3u l=0.54u b=0
XR1  tap1  vrefn vss rppd w=3u l=0.54u b=0

* ----------------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------------
* 0.35 pF at about 1.5 fF/um2; with 100 ohm segments the slowest common mode
* of the ladder settles in about 0.9 ns, a quarter of the clock period
XC15 tap15 vss cap_cmim w=15.2u l=15.2u
XC14 tap14 vss cap_cmim w=15.2u l=15.2u
XC13 tap13 vss cap_cmim w=15.2u l=15.2u
XC12 tap12 vss cap_cmim w=15.2u l=15.2u
XC11 tap11 vss cap_cmim w=15.2u l=15.2u
XC10 tap10 vss cap_cmim w=15.2u l=15.2u
XC9  tap9  vss cap_cmim w=15.2u l=15.2u
XC8  tap8  vss cap_cmim w=15.2u l=15.2u
XC7  tap7  vss cap_cmim w=15.2u l=15.2u
XC6  tap6  vss cap_cmim w=15.2u l=15.2u
XC5  tap5  vss cap_cmim w=15.2u l=15.2u
XC4  tap4  vss cap_cmim w=15.2u l=15.2u
XC3  tap3  vss cap_cmim w=15.2u l=15.2u
XC2  tap2  vss cap_cmim w=15.2u l=15.2u
XC1  tap1  vss cap_cmim w=15.2u l=15.2u

.ends lovaq_ladder
