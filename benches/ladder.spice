* Lovaq reference ladder taps and settling
* ============================================================================
* ladder.spice : tap voltages and slowest-mode settling of the ladder
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_ladder.spice
.include ../spice/lovaq_adc.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param kick=10f

* ----------------------------------------------------------------------------
* References and supply
* ----------------------------------------------------------------------------
Vdd    vdd      0 {vdd}
Vss    vss      0 0
Vrefp  refp_src 0 {vrefp}
Vrefn  refn_src 0 {vrefn}
Rrefp  refp_src refp 10
Rrefn  refn_src refn 10

Xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vss lovaq_ladder

* ----------------------------------------------------------------------------
* Slices as the ladder's load
* ----------------------------------------------------------------------------
* The slices are held in reset, the phase in which the ladder recovers from
* the reset kick before the next decision. vin sits between taps 8 and 9
* behind the converter's 250 ohm source. The row is the analog top's own, with
* its tap lines and feed resistors, so both load the ladder alike.
Vin    vin_src 0 {(vrefn+vrefp)/2+18.75m}
Rvin   vin_src vin 250

Xrow   vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin tap1 tap2
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 vdd vss lovaq_slice_row

* ----------------------------------------------------------------------------
* Equal kick into every tap
* ----------------------------------------------------------------------------
* 10 fC in 40 ps at 1 ns, about 25 mV on each tap, as all slices kick at once
Ikick1  vss tap1  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick2  vss tap2  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick3  vss tap3  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick4  vss tap4  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick5  vss tap5  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick6  vss tap6  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick7  vss tap7  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick8  vss tap8  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick9  vss tap9  pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick10 vss tap10 pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick11 vss tap11 pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick12 vss tap12 pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick13 vss tap13 pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick14 vss tap14 pulse(0 {kick/40p} 1n 10p 10p 30p 1)
Ikick15 vss tap15 pulse(0 {kick/40p} 1n 10p 10p 30p 1)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
save v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
tran 2p 5n 0 10p
write ladder.raw
.endc

.end
