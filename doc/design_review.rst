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
converter and changed the analog top.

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
     - kickback row at three thresholds and four corners, unmet and pending;
       the planted fault with the pMOS dummies on CLK, pending until the row
       is met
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
     - yield row (pending, the model and yield bench are not built)
   * - R4
     - major
     - vin carries the kick of 15 slices through the shared source while a
       tap carries one, so most of the kick turns into a differential error
       at taps 1 and 15 that the symmetric block bench never shows.
     - The model's offsets come from block runs loaded as in the converter,
       its taps from the ladder's operating point, and references drive the
       ladder through 10 ohm.
     - adc_ramp prints v(vin) minus v(tapk) at each sampling edge;
       model_levels (pending); see also F1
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
     - flow hold rows (pending, the flow is not built)
   * - R10
     - major
     - Planted faults that catch nothing: no bubble ever reaches the encoder
       from the model, an end ladder segment barely moves DNL, and a narrow
       pMOS pair no longer moves kickback once each pair cancels its own
       charge.
     - Directed bubble patterns in the encoder bench, the ladder fault on
       inner segment 8, the kickback fault on the pMOS dummies' clock.
     - faults check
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
       typical, 250 MHz and a stated input activity, from the synthesised
       netlist until the routed flow exists.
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
