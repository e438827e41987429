=========================================
Lovaq 4-bit 250 MS/s flash ADC: datasheet
=========================================

1. Description
==============

Lovaq is a 4-bit flash ADC for the baseband of a wideband radio receiver,
designed at transistor level on IHP SG13G2 with sg13_lv devices. It converts
an input between 0.3 and 0.9 V at 250 MS/s from one supply of 1.08 to 1.32 V.
One LSB is 37.5 mV, and threshold k (1 to 15) lies at 0.3 V + k LSB, from
0.3375 to 0.8625 V.

Each of the 15 comparator slices is a three-stage dynamic comparator whose
first stage pairs an nMOS-input preamplifier with a complementary pMOS-input
one, after "Design a Three-Stage Comparator and Its Modified Version With Fast
Speed and Low Kickback" (section III). A second latch input pair, driven by
the pMOS path, lets either preamplifier make the decision alone at the ends of
the range. The slices' SR outputs form a thermometer code, which the encoder
corrects for single bubbles, converts to binary and registers.

The main figures at the typical corner are listed in the following table.

==========================  ==========================
Parameter                   Value
==========================  ==========================
Resolution                  4 bit
Sample rate                 250 MS/s
Input range                 0.3 to 0.9 V
Supply                      1.08 to 1.32 V
Power (tt, 250 MS/s)        4.04 mW
Slice area                  30.0 um by 86.95 um
==========================  ==========================

2. Block diagram
================

The converter is shown in the following diagram.

::

              vrefp --10 ohm--+
                              |
            [ladder: 16 rppd of 70 ohm, 0.35 pF cap_cmim at each tap]
                              | tap15 ... tap1, each through a 3.75 kohm feed
                              v
     vin --+--> [slice 15] --q15--+
           +--> [slice 14] --q14--+     +---------------------------+
           |        ...           +---> | encoder: 3-input majority,| --> code[3:0]
           +--> [slice 1]  --q1 --+     | ROM, output register      |
                   ^    ^               +---------------------------+
                   |    |                             ^ clk_logic
                 CLK  CLKB                            |
            [clock driver] <---- clk_in --------------+
                              |
              vrefn --10 ohm--+

Slice k compares vin with tap k. The 3.75 kohm feed resistor gives the slice's
reference input the same source impedance as its share of the input line, so
most of the kick from the clock edge is common mode. The clock driver delivers
CLK and CLKB to all 15 slices and clk_logic to the output register.

3. Pin description
==================

The pins of the analog top (lovaq_adc) are listed in the following table.

==============  ======  =====================================================
Pin             Type    Function
==============  ======  =====================================================
vin             in      Analog input, 0.3 to 0.9 V
clk_in          in      Sample clock, 250 MHz square wave from 0 to vdd
vrefp           in      Top of the ladder, 0.9 V
vrefn           in      Bottom of the ladder, 0.3 V
q1 ... q15      out     Thermometer code, q is high when vin is above tap k
clk_logic       out     Clock of the encoder's output register
vdd             supply  1.08 to 1.32 V
vss             supply  Ground
==============  ======  =====================================================

The pins of the encoder (lovaq_encoder) are listed in the following table.

==============  ======  =====================================================
Pin             Type    Function
==============  ======  =====================================================
clk             in      Register clock, from clk_logic
rst_n           in      Asynchronous reset of the output register, active low
therm[14:0]     in      Thermometer code, bit k-1 from slice k
code[3:0]       out     Binary code, the number of thresholds below the input
==============  ======  =====================================================

4. Operating conditions
=======================

The recommended operating conditions are listed in the following table. The
figures of section 5 hold under them.

==================================  =========  =========  =========  ======
Parameter                           Min        Typ        Max        Unit
==================================  =========  =========  =========  ======
Supply vdd                          1.08       1.2        1.32       V
Temperature                         -40        27         85         C
vrefp                                          0.9                   V
vrefn                                          0.3                   V
Sample rate                                    250                   MS/s
Source resistance at vin                                  250        ohm
Source resistance at vrefp, vrefn              10                    ohm
Ladder current from the references             0.53                  mA
==================================  =========  =========  =========  ======

The 250 ohm source is the largest that the converter supports, since the
1.9 pF of slice gates on vin then settle with a 0.47 ns time constant. The
ladder current is drawn from the references and is not in the power figure.

The corners at which every row is judged are listed in the following table.

========  =======  ======  ===========  ========
Corner    Process  vdd     Temperature  Passives
========  =======  ======  ===========  ========
tt        tt       1.2 V   27 C         typical
ss_cold   ss       1.08 V  -40 C        slow
ss_hot    ss       1.08 V  85 C         slow
ff_cold   ff       1.32 V  -40 C        fast
========  =======  ======  ===========  ========

5. Electrical characteristics
=============================

The comparator, ladder and clock figures come from the CI run on a clean
clone of commit 2e5ea67 of 2026-12-26 (CI 2e5ea67 below), which ended SIGNOFF
OPEN for the converter with only items of the open list failing, and SIGNOFF
PASS for the drawn slice. The slice, ladder, clock driver and their benches
are unchanged since. The ramp, model, yield, encoder and flow figures come
from `signoff sim` runs of 2026-12-26 on commit 50801fd (sim 50801fd below),
and the yield from runs on commit 3dddf47, one bench over the corners of its
rows. The commits between change only how the bisection decks read a slice's
output and how the slice decks start. The CI run on a clean clone of commit e349ec9
of 2026-12-26 gave the same worst value for every row of the table. Every comparator bench, the ramp and
the yield bench simulate the slice extracted from its layout by Magic
(capacitance only). The run's own table of values labels
every figure of the converter's configuration schematic, although the
comparator netlist of that run is the extraction. In the ramp
the ladder, the clock driver and the top wiring are schematics with estimated
wire loads. The comparator rows hold at the first, middle and last thresholds
(vcm of 0.3375, 0.6 and 0.8625 V), where the worst value and its place are
given over the corners and thresholds. Stretch rows are printed and gate
nothing.

The rows of the specification and the project's own rows are listed in the
following table.

=====================  ===============  ===========  ================  ================  ===========  ================
Row                    Limit            Worst value  Where             Source            Run          Status
=====================  ===============  ===========  ================  ================  ===========  ================
decision_time          at most 1.5 ns   1.484 ns     ss_cold, 0.6 V    extracted         CI 2e5ea67   met
decision_time (slice)  at most 1.5 ns   1.477 ns     ss_cold, 0.6 V    extracted         CI 2e5ea67   met
decision_time_stretch  at most 0.8 ns   0.879 ns     tt, 0.6 V         extracted         CI 2e5ea67   missed (stretch)
offset_sigma           at most 4 mV     3.78 mV      ss_hot, 0.3375 V  extracted         CI 2e5ea67   met
kickback               at most 20 mV    210.1 mV     tt, 0.8625 V      extracted         CI 2e5ea67   unmet, open
kickback_stretch       at most 10 mV    210.1 mV     tt, 0.8625 V      extracted         CI 2e5ea67   missed (stretch)
ramp_missing_codes_tt  0                0            tt                extracted         sim 50801fd  met
ramp_nonmonotonic_tt   0                0            tt                extracted         sim 50801fd  met
ramp_sparkles_tt       0                0            tt                extracted         sim 50801fd  met
ramp_missing_codes     0                0            every corner      extracted         sim 50801fd  met
ramp_nonmonotonic      0                0            every corner      extracted         sim 50801fd  met
ramp_sparkles          0                0            every corner      extracted         sim 50801fd  met
power                  at most 5 mW     4.039 mW     tt                extracted         sim 50801fd  met
model_levels           at most 0.2 LSB  0.1 LSB      every corner      model, extracted  sim 50801fd  met
model_dnl              at most 0.5 LSB  0.08 LSB     ss_cold           model             sim 50801fd  met
yield                  at least 95 %    99.9 %       ss_hot, sample 1  model, extracted  sim 3dddf47  met
encoder_bench          0                0                              model and RTL     sim 50801fd  met
encoder_reset          0                0                              RTL               sim 50801fd  met
flow_route_violations  0                0                              routed netlist    sim 50801fd  met
flow_setup_slow        at least 0 ns    1.415 ns     slow library      routed netlist    sim 50801fd  met
flow_hold_slow         at least 0 ns    0.350 ns     slow library      routed netlist    sim 50801fd  met
flow_setup_fast        at least 0 ns    2.081 ns     fast library      routed netlist    sim 50801fd  met
flow_hold_fast         at least 0 ns    0.184 ns     fast library      routed netlist    sim 50801fd  met
ladder_tap_error       at most 5 mV     4.853 mV     ff_cold           schematic         CI 2e5ea67   met
ladder_tau             at most 1.0 ns   0.762 ns     tt                schematic         CI 2e5ea67   met
ladder_residue         at most 15 %     11.22 %      ss_cold           schematic         CI 2e5ea67   met
clock_edge             at most 80 ps    65.7 ps      ss_hot            schematic         CI 2e5ea67   met
clock_crossing_skew    at most 15 ps    5.18 ps      ss_hot            schematic         CI 2e5ea67   met
clock_slice_skew       at most 10 ps    0.17 ps      ff_cold           schematic         CI 2e5ea67   met
clock_power            at most 2.2 mW   1.595 mW     tt                schematic         CI 2e5ea67   met
=====================  ===============  ===========  ================  ================  ===========  ================

decision_time (slice) is the same row judged on the drawn slice alone by its
own configuration, with DRC, LVS and extraction. The ladder and clock rows
simulate those blocks as schematics, loaded by the extracted slices. power,
ladder_tau and clock_power are judged at tt only, and offset_sigma at ss_cold
and ss_hot with 20 fixed-seed mismatch samples a point.

The offset sigma lies between 2.35 and 3.78 mV over its six points. A sigma
from 20 samples has a standard error of about 16 %, and a second group of 20
draws gave 4.20 mV at ss_hot and 0.3375 V in an earlier run of 60 samples
(commit a79bda8), so
the row is met with little margin. The kickback peak is almost all common
mode, since the differential kick over the same runs is 4.1 to 9.3 mV. The
note on the kickback peak lists the input stages tried against it.

power is the analog supply's average over the ramp (3.795 mW at tt) plus the
encoder's power from its routed netlist with extracted parasitics (0.244 mW
at 1.2 V, 250 MHz and an input activity of 0.5, from the stock OpenROAD flow).
The clock driver draws 1.60 mW of it. At the other corners the same figure
reads 2.85 mW (ss_cold), 3.06 mW (ss_hot) and 5.21 mW (ff_cold at 1.32 V,
with the typical encoder figure).

The model's levels are the converter's own thresholds, bisected one after
another on the shared input at the corner of the ramp, and its taps the
ladder's operating point. It lies within one step of the ramp (0.1 LSB) of
the transistor levels at every corner. The yield draws 1000 model instances
from the mean and sigma of each threshold over 20 rows of extracted slices at
each slow corner, in two fixed-seed samples a corner. Their sigma is 1.9 to
3.8 mV at ss_cold and 1.6 to 4.3 mV at ss_hot, and the yield 100 % in both
samples at ss_cold and 99.9 % and 100 % at ss_hot.

The transfer curve of the transistor ramp at every corner is shown in the
following figure, with the ideal staircase.

.. figure:: lovaq_transfer.png

   Code against the source voltage, 0.1 LSB a sample through 250 ohm.

The DNL and INL from the ramp's transition levels, and the model's beside
them, are shown in the following figure. The levels are located to within
half of the ramp's 0.1 LSB step. The top transition lies 0.71 LSB late at
ff_cold, and the note on the top transition describes the cause.

.. figure:: lovaq_linearity.png

   DNL on the ideal 37.5 mV LSB and INL against 0.3 V + k LSB.

The kickback at the worst corner and threshold of the run is shown in the
following figure, each input against its 4 kohm source over one settled
clock period.

.. figure:: lovaq_kickback.png

   Kickback at tt and 0.8625 V, 10 mV differential.

6. Timing
=========

The input is sampled at each rising edge of CLK, which follows clk_in through
the clock driver. A slice's SR output changes one decision time later and
then holds, so the register samples decision n at rising edge n + 1 of
clk_logic, and the code of the input sampled at edge n is valid after edge
n + 1. The decision must end within the 2 ns evaluation half period.

The timing figures of CI 2e5ea67 are listed in the following table.

=========================================  =========  =========  ======  ========================
Parameter                                  Min        Max        Unit    Where
=========================================  =========  =========  ======  ========================
Decision time, 1 mV differential           0.474      1.484      ns      ff_cold 0.3375 V, ss_cold 0.6 V
Fastest decision, 100 mV differential      0.340                 ns      ff_cold, 0.3375 V
CLK and CLKB edge, 10 to 90 %              32.2       65.7       ps      ff_cold, ss_hot
CLK to CLKB crossing skew                  2.91       5.18       ps      ff_cold, ss_hot
Clock skew between slices                  0.159      0.171      ps      ss_cold, ff_cold
Latency, sampling edge to valid code       1          1          cycle
=========================================  =========  =========  ======  ========================

The decision time against the differential input is shown in the following
figure. The points are the decision bench at every corner of CI 2e5ea67, the
slower of the rising and falling decisions at 1 mV and the faster at 100 mV.
The lines are `make overdrive`, the same bench at tt from 0.5 to 100 mV, run
on commit 71f33d4, whose slice and benches are those of 2e5ea67. Its points
at 1 mV agree with those of CI 2e5ea67 to within 0.01 ps.

.. figure:: lovaq_decision.png

   Decision time against the differential input, with the 1.5 ns limit.

Between the named thresholds the decision at ss_cold is slower. The decision
bench at all 15 thresholds (`make crossings`, commit 78f3fec, same slice)
gave 1.522 to 1.799 ns at ss_cold for the five thresholds from 0.4125 to
0.5625 V, worst at 0.4875 V, against the 1.5 ns limit, and 0.47 to 0.56 ns at
ff_cold. The case is on the open list, and the note on the decision time
between the lower thresholds gives its cause and the attempts so far. The
decision still ends within the evaluation half period, and the ramp at
ss_cold converts without a missing code.

7. Layout
=========

The slice is drawn with the kit's SG13_dev PCells through klayout.db. It is
30.0 um wide and 86.95 um tall, so 15 slices abut in a row 450 um long at
that pitch. The pMOS preamplifier lies below the input lines in one n-well
and the nMOS preamplifier above them as its mirror image, with the latch,
buffers and SR latch at the top. Each input pair is drawn common-centroid
(A A B B B B A A) between shorted dummies on its rail. The slice is shown in
the following figure.

.. figure:: lovaq_comparator_layout.png

   The comparator slice.

The checks of the drawn slice in CI 2e5ea67 are listed in the following
table.

==============================================  ================================
Check                                           Result
==============================================  ================================
Kit DRC, main deck                              no violation
LVS, Magic and netgen                           68 devices and 8 ports match
Extraction, capacitance only                    208 fF of wiring
Decision time, extracted, 4 corners by 3 vcm    met, 0.470 to 1.477 ns
==============================================  ================================

The kit's density and antenna rules were not run, since density fill is not
drawn on a lone slice. The project's own check of LU.b and the wide-metal
spacing rules (`make rules`) is clean on the same drawing.

8. Planted faults
=================

Each planted fault is a patch applied to a copy of the project, and the row
or check that must catch it is run on that copy. The faults are listed in the
following table, with the run that showed each caught.

=====================================  =======  =============================  ===========================================
Fault                                  Part     Caught by                      Result
=====================================  =======  =============================  ===========================================
Substrate ties left out of the slice   layout   DRC (LU.b)                     caught, 37 markers (CI 2e5ea67)
Substrate ties left out of the slice   layout   own LU.b check (`make rules`)  caught (CI 2e5ea67)
Majority replaced by the middle bit    encoder  encoder_bench                  caught, 1497 failures (sim 50801fd)
Ladder segment 8 at twice its length   ladder   model_dnl, through the model   caught, 0.55 LSB at each corner (sim 50801fd)
A slip of one input-stage device       slice    kickback                       not built
=====================================  =======  =============================  ===========================================

The ladder fault is aimed at the model's DNL with mismatch off, which takes a
minute or two a corner, rather than at the yield, which would rerun the 300
slices at both slow corners. It moves code 7 to 1.55 LSB. The kickback fault
is not built, because no fault can be caught by a row that is already missed.
It comes with a slice that meets the kickback row.

9. What was not run
===================

The kickback fault is not built, and the kickback row is missed at every
corner and threshold (section 5). No noise estimate was made. The transient
runs are noiseless, so the decision time and the offset hold no noise.
Mismatch on the whole converter was run outside CI with three fixed draws at
ss_cold (`make ramp-mismatch`, commit f772c1a) with no missing code, no
non-monotonic step and no sparkle. With mismatch on, adc_ramp does not compare
the model with the transistors, since the model's levels come from converters
of other draws. The model's yield takes the systematic part of each level from
slices on their own sources, which differs from the converter's own by up to
about 0.1 LSB between neighbouring levels (note on the model levels).
