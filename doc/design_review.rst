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
(section 4). K7 to K12 came from the review of the drawn first cut and the
model (section 5), and A1 to A5 from an independent review of the
always-conducting input stage that replaced it (section 6).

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

5. Review of the drawn slice and the model
==========================================

With the first cut drawn, every row but kickback was met on the extracted
slice. The main job and the kickback bench were run again from a clean clone,
the slice's netlist and its kickback waveform with the internal nodes saved
were read, and feasibility sketches of the input stage were simulated on the
project's benches. The findings are listed below with the state of the slice
that replaced the first cut. The figures of the new slice come from the CI
run on a clean clone of commit 6140ba3 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 30 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K7
     - blocking
     - Kickback at 0.8625 V and tt on the extracted first cut: 210 mV. The
       clocked tail's common source fell from 0.66 to 0.18 V in evaluation,
       the pair entered triode, and at reset the common source followed FP
       back up through the conducting pair. No clocked-tail remedy went
       below 56 mV with the offset held.
     - Both input pairs conduct at all times from constant tails biased in
       the slice, and drive FP, FN, RP1 and RN1 through cascodes with their
       gates on the rails. The extracted slice kicks each input by 1.7 to
       10.6 mV, worst at ss_hot and 0.8625 V.
     - kickback and kickback_stretch rows at three thresholds and four
       corners; the kickback fault (cascode gates on CLK), caught by the
       kickback row
   * - K8
     - major
     - Decision time at ss_cold on the extracted first cut: 1.52 to 1.80 ns
       at the five thresholds from 0.4125 to 0.5625 V, outside the row's
       three thresholds.
     - The always-conducting pairs keep their tails in saturation over the
       range. At all 15 thresholds the extracted slice decides in 1.084 to
       1.199 ns at ss_cold (make crossings on commit 5adfd5a).
     - the project's row decision_time_taps_ss_cold; decision_time
   * - K9
     - major
     - The first drawing spread its stages over 30 by 87 um with long Metal3
       columns, and its extracted wiring of 9 to 18 fF on the signal nets
       added 0.23 to 0.3 ns at ss_cold. Its script was 1.7 thousand lines
       in three files that imported each other, with a track assigner.
     - The slice is drawn from a placement table and explicit routes in two
       files that import in one direction, 36.0 by 69.5 um. Most signal nets
       are under 5 fF, but eight pairs and lines (fp and fn, fps and fns,
       rp1 and rn1, rp1s and rn1s, outn and outp, bn and bp, ndone, done)
       and the common-mode nodes tn, tp and xf carry 5.4 to 17.7 fF, and the script is about 1030 lines against the 800 aimed
       at. The decision row is met with them.
     - decision_time on the extracted slice; the extraction figures in the
       README; the open item slice_wiring_5ff
   * - K10
     - minor
     - The converter's top transition was late (slice 15's threshold
       15.8 mV above its tap at tt, the ramp's top transition 0.71 LSB late
       at ff_cold), from the kick of 15 slices on the shared input.
     - Expected to fall with the kick. The ramp's transition errors of both
       slices are compared in the README.
     - model_levels; adc_ramp transition errors in the README
   * - K11
     - minor
     - The new stage's bias is self-biased and has a zero-current state, so
       the converter could power up with every tail off.
     - A start-up path in each slice. From the zero-current state at full
       vdd the tails of the extracted slice settle within 5 % in 48 to
       72 ns, and they follow a 1 us supply ramp at every corner. A DC sweep
       of vdd from 0 V ends at the same currents. The slice decks of the
       yield and model benches hold the clock in reset for 200 ns while the
       bias starts (note on the slice decks at ss_cold).
     - the project's row startup_settle (start-up bench at every corner,
       from a 1 us ramp and from the zero-current state, with the DC sweep)
   * - K12
     - minor
     - CI took 58 minutes on 8 cores against the specification's 30-minute
       aim, with the ramp as its critical path.
     - KLU in the command benches' decks, the ramp in four overlapping
       segments of the whole converter, the model's thresholds in three
       decks, the yield decks four at a time and the encoder flow at the
       typical corner alone. Each bench's time is in the README.
     - CI wall time and core minutes in the README; unit tests of the
       segment stitching
   * - K13
     - minor
     - Offset samples are first decisions from the operating point; clocked
       continuously, a threshold lies lower after a 0 than after a 1.
     - The datasheet and README say so.
     - no bench

6. Independent review of the always-conducting stage
====================================================

One reviewer who had no part in the new stage read only the specification,
the architecture and the locked limits, and worked cases through it. The
stage that was built follows the reviewed architecture. Its five findings
and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 30 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - major
     - Decision time after extraction could reach 1.43 to 1.50 ns at
       ss_cold, before the pMOS path's second stage and the extra
       regeneration paths add their load to RP1 and RN1.
     - Schematic target 1.1 ns at all 15 thresholds at ss_cold with every
       stage in place (1.089 ns reached), extracted target 1.35 ns. The
       first drawing took 1.73 ns at ss_cold and 0.3375 V and was redrawn
       with the latch outputs, rp1s and the decision inverters' lines short
       (note on the decision time of the drawn slice). Extracted worst
       1.199 ns at ss_cold and 0.525 V.
     - decision_time; decision_time_taps_ss_cold
   * - A2
     - major
     - The decision row is taken at 1 mV, so a 2 % imbalance between FP and
       FN in the drawing would move the trip point past it and leave the row
       without a figure.
     - Every net drawn in mirrored pairs about the pair axis, clock and
       early-reset lines included. The bias circuit is one instance, and its
       columns across the signal area are mirrored pairs. The first drawing
       decided one way only at five points because of its bias columns
       (note on the drawn slice's bias asymmetry). The extracted slice's own
       offset is -0.2 to 0.4 mV.
     - the project's row offset_systematic (offset bench with mismatch off,
       four corners, three thresholds)
   * - A3
     - major
     - Offset margin: 3.67 mV on a sketch plus a few tenths from the layout
       reaches 3.9 to 4.1 mV, and 20 samples scatter by about 16 %.
     - nMOS pair at 10 um2 a device, pMOS pair 12 um wide, the pMOS path's
       latch pair 4 by 0.5 um and the clamps 0.5 by 2 um from measured
       sensitivities. Schematic 3.24 mV and extracted 3.40 mV at ss_hot and
       0.8625 V, above the 3.0 and 3.2 mV targets and inside the limit.
     - offset_sigma (20 samples); make offset-100, not yet run on this slice
   * - A4
     - major
     - CPU: the bench times were twice the plan's, and the ramp at ss_cold
       projected to 60 to 110 minutes on shared cores.
     - KLU, the segmented ramp, the model's thresholds in three decks and
       the flow at tt alone. The longest single ngspice run is now about
       6 minutes alone.
     - CI wall time and each bench's core minutes in the README
   * - A5
     - major
     - Start-up: a start-up path that couples only through a capacitor
       passes a fast ramp and fails a slow one, and every other bench starts
       from an operating point at full vdd.
     - The start-up path is a weak pull-up and an injecting device that the
       bias turns off once vbn has risen, a DC path. The start-up bench
       starts from a 1 us ramp and from the zero-current state, and checks
       the currents of a slow DC sweep of vdd against them.
     - the project's row startup_settle at every corner
