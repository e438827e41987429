=====================================
Lovaq flash ADC: design review record
=====================================

1. Scope
========

The architecture was reviewed before any circuit was drawn, by reading the
specification, the architecture, the locked limits, the comparator paper and
the kit's model files, and by working concrete cases through them. A second
reading of the architecture against the specification added case P1. Every finding
from R1 to R13 was fixed in the architecture before design work started, and
no limit was eased. Finding F1 came from the first simulation of the whole
converter and changed the analog top. Findings K1 to K6 came from the review
of the first cut (section 3), and S1 to S4 from an independent review of the
steered-current input stage that was proposed to meet the kickback limit
(section 4).

2. Findings
===========

The findings, their fixes and the test or run that covers each are listed in
the following table. "Pending" means that the covering test is listed in
signoff/pending and has not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 30 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - At the first and last thresholds only one input pair conducts, so
       nothing cancels its kick. Its channel charge and drain overlap behind
       4 kohm give 80 to 200 mV, and in the converter the kick on vin loses
       code 15. At mid-scale the n/p balance moves with vdd.
     - A same-type dummy beside each input device, gate on the input and
       source and drain on its pair's clock phase, at about two thirds of the
       device's W L. Input length near 0.5 um, and each preamplifier's
       discharge stops once its second stage has fired.
     - superseded by K1 and K2, which found this fix wrong; the dummies are
       removed and the kickback row stays open
   * - R2
     - blocking
     - At 0.3375 V the nMOS pair is nearly off, RP and RN stay low and the
       latch input pair never turns on, so no decision is made and the lower
       codes go missing.
     - A second nMOS latch input pair driven by RP1 and RN1, in parallel with
       the RP/RN pair. The paper's extra paths stay as the speed-up.
     - decision_time and offset_sigma rows at 0.3375 V; ramp_missing_codes
   * - R3
     - blocking
     - A yield run of about 30 bisections gives two draws a threshold, so a
       design at 3 mV fails the 95 % row in about 40 % of runs.
     - The yield bench holds 300 slices (20 draws at each tap) in one deck
       and bisects them in lockstep.
     - yield row. The bench bisects the 300 slices in lockstep, in four decks
       of five rows, each deck with its own fixed seed.
   * - R4
     - major
     - vin carries the kick of 15 slices through the shared source while a
       tap carries one, so most of the kick turns into a differential error
       at taps 1 and 15 that the symmetric block bench never shows.
     - The model's offsets come from the converter itself, its 15 thresholds
       bisected in turn on the shared input at the ramp's corner, its taps
       from the ladder's operating point, and references drive the ladder
       through 10 ohm. Slices on their own sources through 15 times the
       source resistance, as first planned, put threshold 15 at tt 0.34 LSB
       below the ramp's transition (note on the model levels).
     - adc_ramp prints v(vin) minus v(tapk) at each sampling edge, and
       model_levels at every corner; see also F1
   * - R5
     - major
     - The clock load per slice was underestimated by a factor of two to
       three, CLKB's larger load broke equal-depth chains, and a Metal2 clock
       line gave 12 to 28 ps of skew. The input load of matched pairs behind
       500 ohm settled too slowly.
     - Clock load derived from the sized tails, switches and dummies; CLK and
       CLKB final stages sized apart; clock fed to the centre of the row on
       TopMetal1; 250 ohm source.
     - power row; clock driver bench (edges, crossing skew, slice skew)
   * - R6
     - major
     - A 250 ohm segment is not one square of rppd, and the ladder's slowest
       mode settled in 3.6 ns, leaving half a reset kick at the next
       decision.
     - 100 ohm segments with 0.35 pF at each tap and 10 ohm references.
     - ladder bench (tap errors and the slowest mode's settling)
   * - R7
     - major
     - A decision timed to qb stops one NAND early, a constant input polarity
       gives a single crossing from mid-rail, and an offset search that never
       flips walks to a bracket end and reports a sigma of zero.
     - Decision timed on q, both edges, input alternating every cycle; the
       offset run fails unless the bracket ends decide oppositely and the
       result lies more than one step inside them.
     - unit tests of the comparator measurements
   * - R8
     - major
     - XSPICE bridge defaults (1 ns delays, fixed 1.0 V high, unknown read as
       0.5 V) put the code one read late and hide unknown bits.
     - Bridge levels from vdd, 10 ps delays, reset held through two edges,
       each code read just before the next edge, any unknown level fails.
     - adc_ramp rows; unit test of an unknown logic level
   * - R9
     - major
     - One input delay for both limits lets the fast-corner hold check pass
       by construction.
     - Minimum input delay 0.1 ns, below the fastest decision that the
       decision bench prints as t_decision_min_ns.
     - flow hold rows; the flow takes the minimum of 0.1 ns and the maximum
       of 1.5 ns after the slices' clock latency
   * - R10
     - major
     - Planted faults that catch nothing: no bubble ever reaches the encoder
       from the model, an end ladder segment barely moves DNL, and a narrow
       pMOS pair no longer moves kickback once each pair cancels its own
       charge.
     - Directed bubble patterns in the encoder bench, the ladder fault on
       inner segment 8. The kickback fault on the pMOS dummies' clock is
       superseded by K3.
     - faults check: the encoder fault is caught by the encoder bench, the
       ladder fault by the model's DNL with mismatch off (model_dnl)
   * - R11
     - minor
     - Thresholds at 0.3 V + (k - 0.5) LSB shift the ideal code of the
       sparkle count by half an LSB.
     - Threshold k at 0.3 V + k LSB.
     - unit test of the ideal code at each threshold
   * - R12
     - minor
     - Inverter chains of equal depth give CLK and CLKB one polarity, and
       keepers between in-phase nodes fight.
     - One more inversion on CLKB.
     - clock driver bench
   * - R13
     - minor
     - power_mw leaves out the encoder, which d_cosim does not draw from vdd.
     - Superseded by P1.
     - power row
   * - P1
     - major
     - The 5 mW limit covers the whole converter, the encoder and output
       register included. With 4.9 mW of analog supply and 0.2 mW of
       encoder, an analog-only figure passes a converter that draws 5.1 mW.
     - power_mw is the analog supply plus the encoder's power at 1.2 V,
       typical, 250 MHz and a stated input activity, from the routed netlist
       with its extracted parasitics (from the synthesised netlist until the
       flow existed).
     - power row: 3.451 mW, of which 0.145 mW is the encoder's, at tt in the
       signoff run of 2026-12-25
   * - F1
     - blocking
     - First ramp of the whole converter at typical: 10 to 11 sparkles, every
       transition early by up to 62 mV. The slices' kick reaches vin through
       the shared 250 ohm (3.75 kohm for each slice) but each tap only as a
       small step on 0.35 pF, so it turns into a differential error of -129
       to +223 mV at the sampling edge.
     - A 3.75 kohm rppd feeds each slice's inn from its tap, so that both
       inputs see the same source impedance and the kick is common mode.
     - ramp_sparkles_tt and the other ramp rows, with no sparkle, missing
       code or non-monotonic step at any corner in the signoff run of
       2026-12-25; ladder bench with the feed resistors in place

3. Review of the first cut
==========================

The first cut converts without a missing code at every corner, but its slice
kicked each input by 61 to 362 mV. The netlists and the kickback waveforms
(internal nodes of the slice at 0.8625 V and tt, with and without the
dummies) were read, and section 3 of the architecture was revised. The
findings are listed below with the state of the slice that is built out.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 30 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - blocking
     - Kickback at 0.8625 V and tt. The dummies of R1, with source and drain
       on CLK, form a MOS capacitor from the clock to the input and add
       +302 mV within 50 ps of the CLK edge. Without them the peak is
       183 mV. R1's fix was wrong.
     - The dummies are removed, so no device of the slice has its source or
       drain on a clock phase beside an input. The peak is then 53 to 207 mV
       over the corners and thresholds (CI run of commit 1ba65ff).
     - kickback row, unmet and open; the note on the kickback peak
   * - K2
     - blocking
     - A lone pair's kick behind 4 kohm is about 4 kohm times Cgd times the
       drain slew, plus the tail's step through Cgs. Slowing the edges alone
       cannot reach 20 mV, because FP must fall 0.7 V before the pMOS second
       stage fires and a slow precharge cannot finish within the reset half
       period at ss_cold.
     - Constant tails with steered drain currents were built and met the
       kickback limit (15.6 mV worst), but missed the offset limit (6 to
       13 mV, see S1 to S3), and every variant that met the offset missed
       the decision time at ss_cold. The first cut's input stage is kept.
     - kickback row, open with six recorded attempts in the note on the
       kickback peak
   * - K3
     - major
     - The planned kickback fault changes nothing once the tail is at minimum
       length, and a netlist patch alone does not reach an extracted
       simulation.
     - The fault waits for a slice that meets the kickback row, since no
       fault can be caught by a row that is already missed. The patch with
       the pMOS dummies on CLK is removed with the dummies.
     - open list (fault_kickback)
   * - K4
     - major
     - CI time: about 115 minutes on 8 cores once the slices are extracted,
       most of it in 14 idle slices of each comparator bench.
     - The comparator benches drive the clock driver into a lumped load equal
       to the idle slices' clock pins (36 fF on CLK and 48 fF on CLKB a
       slice of the extracted slice, 14 slices and 200 fF of line). The
       ladder fault is caught by the model's DNL with mismatch off, from one
       row of slices at each corner, not by the yield row. Each bench's time
       is recorded in the README.
     - run times in the README
   * - K5
     - minor
     - At reset the node between the pMOS tail's two switches rises above
       vdd through the gate overlap of the CLKB switch.
     - Not changed. Measured again at tt and 0.3375 V it peaks at 1.44 V,
       0.24 V above vdd, for about 0.15 ns, which forward-biases the source
       junction well below its turn-on.
     - kickback and decision benches
   * - K6
     - minor
     - The kick is almost all common mode, and the row judges each input
       alone.
     - The kickback bench prints each input's peak and the differential kick
       (4.8 to 9.9 mV without the dummies) beside the row's figure.
     - kickback bench

4. Review of the steered-current input stage
============================================

The stage had constant tails, steering devices that pass each drain current
into FP and FN (or RP1 and RN1) in evaluation and to a dump in reset, floor
and ceiling clamps, and gate capacitance on the steering nodes. It was
reviewed by working cases on its schematic with the offset bench (10 samples
a point), operating points and a 10 mV source in one device's gate at a
time. The stage was not adopted. Its own offset runs with 20 samples
confirmed S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 30 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - blocking
     - Offset at ss_cold and 0.8625 V. The nMOS pair is in triode (Vds
       0.095 V against Vdsat 0.274 V) because the 1u/0.13u dumps need 0.81 V
       of gate drive at 46 uA a side. FP and FN reach the clamps before the
       second stage fires, so the first stage's gain is below 1. The offset
       sensitivities are 1.67 (steering), 2.21 (clamp) and 0.59 (dump) mV
       per mV of threshold, about 28 mV sigma in all. 3 of 10 samples fall
       outside the search bracket.
     - Keep the pair saturated and stop FP before a clamp is reached. A
       stop and larger steering devices were tried (attempt 6 of the note)
       and brought the offset to 3.6 to 4.7 mV, with a decision time of
       2.2 ns at ss_cold.
     - the note on the kickback peak; offset row on the slice built out
   * - S2
     - blocking
     - Offset at ss_cold and 0.6 V: both tails are in triode (n tail Vds
       0.059 V against Vdsat 0.155 V) and the clamps limit the gain. 7.2 mV
       sigma in 10 samples.
     - As S1.
     - as S1
   * - S3
     - major
     - Offset at ss_cold and 0.3375 V: the short pMOS steering and dump
       devices add 4.1 and 5.3 mV, 7.0 mV with the pair.
     - About eight times their area.
     - as S1
   * - S4
     - minor
     - Power: 146 to 171 uA a slice at tt, about 4.6 mW with the clock
       driver, above the architecture's 4.5 mW target. The lumped clock load
       of the first cut no longer applied.
     - The lumped clock load is measured for each slice that is built out.
     - power row; lumped loads in the comparator benches
