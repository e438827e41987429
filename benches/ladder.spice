* Lovaq reference ladder taps and settling
* ============================================================================
* ladder.spice : tap voltages and slowest-mode settling of the ladder
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_ladder.spice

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
* behind the converter's 250 ohm source, and each slice's inn hangs on its
* tap through the converter's 3.75 kohm feed resistor.
Vin    vin_src 0 {(vrefn+vrefp)/2+18.75m}
Rvin   vin_src vin 250

XRF1   tap1  ref1  vss rppd w=0.5u l=6.94u b=0
XRF2   tap2  ref2  vss rppd w=0.5u l=6.94u b=0
XRF3   tap3  ref3  vss rppd w=0.5u l=6.94u b=0
XRF4   tap4  ref4  vss rppd w=0.5u l=6.94u b=0
XRF5   tap5  ref5  vss rppd w=0.5u l=6.94u b=0
XRF6   tap6  ref6  vss rppd w=0.5u l=6.94u b=0
XRF7   tap7  ref7  vss rppd w=0.5u l=6.94u b=0
XRF8   tap8  ref8  vss rppd w=0.5u l=6.94u b=0
XRF9   tap9  ref9  vss rppd w=0.5u l=6.94u b=0
XRF10  tap10 ref10 vss rppd w=0.5u l=6.94u b=0
XRF11  tap11 ref11 vss rppd w=0.5u l=6.94u b=0
XRF12  tap12 ref12 vss rppd w=0.5u l=6.94u b=0
XRF13  tap13 ref13 vss rppd w=0.5u l=6.94u b=0
XRF14  tap14 ref14 vss rppd w=0.5u l=6.94u b=0
XRF15  tap15 ref15 vss rppd w=0.5u l=6.94u b=0

Xslice1  vin ref1  vss vdd q1  qb1  vdd vss lovaq_comparator
Xslice2  vin ref2  vss vdd q2  qb2  vdd vss lovaq_comparator
Xslice3  vin ref3  vss vdd q3  qb3  vdd vss lovaq_comparator
Xslice4  vin ref4  vss vdd q4  qb4  vdd vss lovaq_comparator
Xslice5  vin ref5  vss vdd q5  qb5  vdd vss lovaq_comparator
Xslice6  vin ref6  vss vdd q6  qb6  vdd vss lovaq_comparator
Xslice7  vin ref7  vss vdd q7  qb7  vdd vss lovaq_comparator
Xslice8  vin ref8  vss vdd q8  qb8  vdd vss lovaq_comparator
Xslice9  vin ref9  vss vdd q9  qb9  vdd vss lovaq_comparator
Xslice10 vin ref10 vss vdd q10 qb10 vdd vss lovaq_comparator
Xslice11 vin ref11 vss vdd q11 qb11 vdd vss lovaq_comparator
Xslice12 vin ref12 vss vdd q12 qb12 vdd vss lovaq_comparator
Xslice13 vin ref13 vss vdd q13 qb13 vdd vss lovaq_comparator
Xslice14 vin ref14 vss vdd q14 qb14 vdd vss lovaq_comparator
Xslice15 vin ref15 vss vdd q15 qb15 vdd vss lovaq_comparator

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
