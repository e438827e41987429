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
Speed and Low Kickback" (section III). Both input pairs conduct at all times
from constant tail currents biased inside the slice, so their channels never
form or vanish at a clock edge and the kick on the inputs stays small at all
thresholds. A second latch input pair, driven by the pMOS path, lets either
preamplifier make the decision alone at the ends of the range. The slices' SR
outputs form a thermometer code, which the encoder corrects for single
bubbles, converts to binary and registers.

The main figures are listed in the following table. Power is given at the
typical corner and the comparator figures as the worst over the corners and
thresholds of their rows, from the CI run of section 5 on the extracted slice.

==================================  ==========================
Parameter                           Value
==================================  ==========================
Resolution                          4 bit
Sample rate                         250 MS/s
Input range                         0.3 to 0.9 V
Supply                              1.08 to 1.32 V
Power (tt, 250 MS/s)                4.014 mW
Decision time, 1 mV                 1.182 ns
Offset sigma, untrimmed             3.40 mV
Kickback, 4 kohm source             10.61 mV
Slice size                          36.0 um by 69.5 um
==================================  ==========================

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

2.1 Comparator slice
--------------------

The slice resets while CLK is low and evaluates while CLK is high. Both input
pairs conduct at all times. Their tails copy a threshold-voltage reference
inside the slice (XMB1 to XMB4), whose current is set by the gate-source
voltage of XMB1 across a 100 kohm rhigh resistor. The resistor falls with
temperature as the threshold does and holds the current over temperature. No
bias line joins one slice to another. The nMOS pair drives FP and FN through
nMOS cascodes with their gates on vdd, and the pMOS pair drives RP1 and RN1
through pMOS cascodes with their gates on vss, so the input devices' drains
hold still while those nodes move. In reset the precharge devices hold FP and
FN at vdd and the pre-discharge devices hold RP1 and RN1 at vss, and they
carry the pairs' currents. In evaluation FP and FN integrate down and RP1 and
RN1 integrate up.

Each integrating node reaches its second stage through a cap_cmim level
shifter whose far plate is restored in reset to a replica level (vrp for fps
and fns, vrn for rp1s and rn1s). Each replica copies a second-stage device and
its enable, so that the second stage starts near 1.4 uA and the pMOS path's
latch pair near 1 uA. FP then needs to fall only a little way, rather than a
pMOS threshold below vdd, before the second stage responds. The nMOS path's
second stage (pMOS, gated by fps and fns) raises RP and RN from vss, and RP
and RN drive the latch's first nMOS input pair. The far plates of the pMOS
path drive its second stage (nMOS, which pulls FP1 and FN1 down from vdd) and
the latch's second nMOS input pair, which sits on a foot that CLK opens. The
extra regeneration paths, series nMOS devices from each latch output gated by
rp1s and FP1 (rn1s and FN1 on the other side), are those of the reference
paper. Clamps gated by the level-shifted nodes take over a side's current once
FP has fallen about 0.35 V at any corner, to keep the cascode and the input
device in saturation.

The latch outputs OUTN and OUTP are reset to vdd, and each drives a first
inverter (bn and bp). Once the latch has decided, a NOR of the two inverters
turns on a second set of precharge and pre-discharge devices (early reset),
which returns FP, FN, RP1 and RN1 to their reset levels. The SR output latch
is set from the falling latch output and reset from the first inverter of the
other side, and weak keepers hold q and qb through the reset phase.

The reference has a zero-current state. A weak pull-up (XMS1) and a device
that injects current into the reference (XMS3) start it, and XMS2 turns the
path off once vbn has risen. Its start-up is judged by the start-up row of
section 5.

The main devices of the slice are listed in the following table.

========================  ==============  =====  =====  ============================
Stage                     Devices         W      L      Remark
                                          (um)   (um)
========================  ==============  =====  =====  ============================
nMOS input pair           XMN1, XMN2      10     1      two fingers a device
pMOS input pair           XMP11, XMP12    12     0.5    four fingers a device
nMOS tail                 XMN3            21     1      7.4 times XMB1
pMOS tail                 XMP13           28     1      14 times XMB3
nMOS cascodes             XMN4, XMN5      12     0.13   gates on vdd
pMOS cascodes             XMP14, XMP15    4      0.13   gates on vss
FP level shifters         XCS1, XCS2      5      5      cap_cmim, 38 fF
RP1 level shifters        XCS3, XCS4      8      8      cap_cmim, 97 fF
FP clamps                 XMP7, XMP8      0.6    0.3    gated by fps and fns
RP1 clamps                XMN17, XMN18    0.5    2      gated by rp1s and rn1s
nMOS path second stage    XMP21, XMP22    4      0.2    pMOS, gated by fps and fns
pMOS path second stage    XMN23, XMN24    1      0.2    nMOS, gated by rp1s and rn1s
Latch pair from RP, RN    XMN33, XMN34    4      0.2
Latch pair from rp1s      XMN35, XMN36    4      0.5    on the clocked foot XMN37
Extra regeneration paths  XMN38 to XMN41  0.3    0.13
SR output keepers         XMP65 to XMN66  0.15   0.5
Reference resistor        XRB             0.5    34     rhigh, 100 kohm
========================  ==============  =====  =====  ============================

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

The ramp of section 5 drives vin through 250 ohm, the largest source
resistance at which the converter is judged. The ladder current is drawn from
the references and is not in the power figure.

The corners at which the rows are judged are listed in the following table.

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

Every figure of this section comes from the CI run on a clean clone of commit
95b5ded, 2026-12-26 (CI 95b5ded below), unless another run is named. It ended
SIGNOFF FAIL for the converter and SIGNOFF PASS for the drawn slice, and the
run exited with status 2. The converter failed because three rows gave no
value at some of their runs (section 5.3) and because the ladder fault could
not be judged without its row (section 8). The other rows were met, apart from
the decision-time stretch row. The comparator benches, the start-up bench, the
ramp, the model bench and the yield bench simulate the slice extracted from
its layout by Magic (capacitance only), since the configuration gives the
comparator cell its layout. In the ramp the ladder, the clock driver and the
top wiring are schematics with estimated wire loads. The comparator rows hold
at the first, middle and last thresholds (vcm of 0.3375, 0.6 and 0.8625 V),
and the worst value and its place are given over the corners and thresholds.
Stretch rows are printed and gate nothing.

The rows of the specification and the project's own rows are listed in the
following table.

==========================  ===============  ===========  ================  ================  ==========  ====================
Row                         Limit            Worst value  Where             Source            Run         Status
==========================  ===============  ===========  ================  ================  ==========  ====================
decision_time               at most 1.5 ns   1.182 ns     ss_hot, 0.3375 V  extracted         CI 95b5ded  met
decision_time (slice)       at most 1.5 ns   1.182 ns     ss_hot, 0.3375 V  extracted         CI 95b5ded  met
decision_time_stretch       at most 0.8 ns   0.938 ns     tt, 0.3375 V      extracted         CI 95b5ded  missed (stretch)
offset_sigma                at most 4 mV     3.40 mV      ss_hot, 0.8625 V  extracted         CI 95b5ded  met
kickback                    at most 20 mV    10.61 mV     ss_hot, 0.8625 V  extracted         CI 95b5ded  met
kickback_stretch            at most 10 mV    3.84 mV      tt, 0.8625 V      extracted         CI 95b5ded  met (stretch)
ramp_missing_codes_tt       0                0            tt                extracted         CI 95b5ded  met
ramp_nonmonotonic_tt        0                0            tt                extracted         CI 95b5ded  met
ramp_sparkles_tt            0                0            tt                extracted         CI 95b5ded  met
ramp_missing_codes          0                0            every corner      extracted         CI 95b5ded  met
ramp_nonmonotonic           0                0            every corner      extracted         CI 95b5ded  met
ramp_sparkles               0                0            every corner      extracted         CI 95b5ded  met
power                       at most 5 mW     4.014 mW     tt                extracted         CI 95b5ded  met
model_levels                at most 0.2 LSB  0.1 LSB      every corner      model, extracted  CI 95b5ded  met
yield                       at least 95 %    no value     ss_cold, ss_hot   model, extracted  CI 95b5ded  failed (section 5.3)
encoder_bench               0                0                              model and RTL     CI 95b5ded  met
encoder_reset               0                0                              RTL               CI 95b5ded  met
flow_route_violations       0                0                              routed netlist    CI 95b5ded  met
flow_setup_slow             at least 0 ns    1.415 ns     slow library      routed netlist    CI 95b5ded  met
flow_hold_slow              at least 0 ns    0.350 ns     slow library      routed netlist    CI 95b5ded  met
flow_setup_fast             at least 0 ns    2.081 ns     fast library      routed netlist    CI 95b5ded  met
flow_hold_fast              at least 0 ns    0.184 ns     fast library      routed netlist    CI 95b5ded  met
decision_time_taps_ss_cold  at most 1.5 ns   1.199 ns     ss_cold, 0.525 V  extracted         CI 95b5ded  met
offset_systematic           -0.5 to 0.5 mV   0.4 mV       ss_hot, 0.3375 V  extracted         CI 95b5ded  met
startup_settle              at most 1000 ns  72 ns        ss_hot, start 1   extracted         CI 95b5ded  failed (section 5.3)
ladder_tap_error            at most 5 mV     4.853 mV     ff_cold           schematic         CI 95b5ded  met
ladder_tau                  at most 1.0 ns   0.887 ns     tt                schematic         CI 95b5ded  met
ladder_residue              at most 15 %     12.115 %     ss_cold           schematic         CI 95b5ded  met
clock_edge                  at most 80 ps    76.21 ps     ss_hot            schematic         CI 95b5ded  met
clock_crossing_skew         at most 15 ps    12.305 ps    ss_cold           schematic         CI 95b5ded  met
clock_slice_skew            at most 10 ps    0.207 ps     ff_cold           schematic         CI 95b5ded  met
clock_power                 at most 2.2 mW   1.66 mW      tt                schematic         CI 95b5ded  met
model_dnl                   at most 0.5 LSB  0.25 LSB     tt                model             CI 95b5ded  failed (section 5.3)
==========================  ===============  ===========  ================  ================  ==========  ====================

decision_time (slice) is the same row judged on the drawn slice alone by its
own configuration, with DRC, LVS and extraction. decision_time_taps_ss_cold,
offset_systematic and startup_settle are rows of the project's own. The first
holds the decision at all 15 thresholds at ss_cold, where both input pairs
have the least gate drive between the named thresholds. The second holds the
extracted slice's offset with mismatch off, since the decision row is taken at
1 mV. The third holds the start-up of the self-biased tails, after a 1 us
supply ramp (start 0) and from the zero-current state at full vdd (start 1).
The ladder and clock rows simulate those blocks as schematics, loaded by the
extracted slices. power, ladder_tau and clock_power are judged at tt only, and
offset_sigma at ss_cold and ss_hot with 20 fixed-seed mismatch samples a
point.

The run's table of values labels the comparator figures as the schematic's,
although the comparator netlist of the run is the extraction.

5.1 Comparator
--------------

The kick on the worse input is listed in the following table in mV, each entry
giving the extracted slice of CI 95b5ded and then the schematic. The schematic
figures come from `signoff sim --schematic` runs of 2026-12-26 on commit
3ed7fdf, whose slice differs from that of 95b5ded only by its estimated wire
loads.

========  =============  =============  =============
Corner    0.3375 V       0.6 V          0.8625 V
========  =============  =============  =============
tt        2.00 / 0.33    2.47 / 1.06    3.84 / 2.23
ss_cold   1.81 / 0.59    1.90 / 1.10    4.06 / 2.79
ss_hot    2.75 / 0.48    2.93 / 1.69    10.61 / 6.35
ff_cold   1.75 / 0.31    2.32 / 0.86    2.29 / 1.54
========  =============  =============  =============

The differential kick is 0.55 to 2.18 mV on the extracted slice and 0.13 to
1.26 mV on the schematic. The kick is therefore mostly common mode. It is
largest at ss_hot and 0.8625 V, where on the schematic the FP clamp lets FP
come close to the cascode's source late in evaluation and the input device's
drain then moves (note on the always-conducting stage). The kickback at that
point is shown in the following figure, each input against its 4 kohm source
over one settled clock period.

.. figure:: lovaq_kickback.png

   Kickback at ss_hot and 0.8625 V, 10 mV differential, extracted slice.

The offset sigma of 20 fixed-seed samples is listed in the following table in
mV, each entry giving the extracted slice of CI 95b5ded and then the schematic
runs of commit 3ed7fdf.

========  =============  =============  =============
Corner    0.3375 V       0.6 V          0.8625 V
========  =============  =============  =============
ss_cold   1.91 / 1.78    2.28 / 2.13    2.51 / 2.44
ss_hot    2.19 / 2.19    2.55 / 2.26    3.40 / 3.24
========  =============  =============  =============

Each sample is one decision from the settled operating point, as after
power-up. In continuous clocking the threshold also depends on the previous
decision, lower after a 0 than after a 1, so a steady input close to a
threshold can make that slice toggle from cycle to cycle, and at 0.3375 V the
sigma is then larger than listed.

The worst point, 3.40 mV at ss_hot and 0.8625 V, lies about one standard
error below the limit, since a sigma from 20 samples has a standard error of
about 16 %. On the schematic the sigma there is carried by one sample at
-7.55 mV (note on the always-conducting stage). The 100-sample run that
would confirm the row was not made on this slice (section 9).

The offset of the extracted slice with mismatch off (offset_systematic,
bisection to 0.1 mV) is listed in the following table in mV.

========  ==========  ==========  ==========
Corner    0.3375 V    0.6 V       0.8625 V
========  ==========  ==========  ==========
tt        0.3         0.1         -0.1
ss_cold   0.3         -0.1        -0.2
ss_hot    0.4         0.2         0.0
ff_cold   0.3         0.0         -0.1
========  ==========  ==========  ==========

On the schematic (commit 3ed7fdf) one slice draws 120, 131 and 101 uW at tt
with a steady input at 0.3375, 0.6 and 0.8625 V, and 136, 146 and 116 uW with
the input alternating each cycle, which toggles the SR latch each cycle. The
extracted slice draws 65.0 fC from CLK and 50.5 fC from CLKB on each edge at
tt (54.2 fF and 42.1 fF, run of 2026-12-26 on commit 5adfd5a). The comparator
benches load the clock driver with 14 times that plus 200 fF of clock line on
each phase (958 fF and 789 fF) in place of the idle slices.

The start-up bench gave the settling times and settled tail currents in the
following table (startup_settle, vcm of 0.6 V). The first column is the time
from the end of a 1 us supply ramp, the second the time from the zero-current
state at full vdd.

=======  ==============  =================  =========  =========
Corner   After the ramp  From zero current  nMOS tail  pMOS tail
=======  ==============  =================  =========  =========
tt       4 ns            60 ns              34.07 uA   30.07 uA
ss_cold  no value        no value
ss_hot   4 ns            72 ns              31.15 uA   13.72 uA
ff_cold  4 ns            48 ns              39.29 uA   39.12 uA
=======  ==============  =================  =========  =========

At ss_cold both runs gave no value (section 5.3). On the schematic with
estimated wire loads (`signoff sim startup --schematic`, 2026-12-26, on the
deck of commit 96970e4) the bias settled at ss_cold in 4 ns after the ramp and
60 ns from the zero-current state, with tails of 26.9 uA (nMOS) and 6.3 uA
(pMOS). The pMOS tail at 1.08 V is limited by its pair, which barely conducts
at 0.6 V.

5.2 Whole converter
-------------------

The ramp converts without a missing code, non-monotonic step or sparkle at all
four corners, and no conversion of a segment's overlap differed from the
segment before it. Its transition levels lie between -0.19 and +0.11 LSB of
0.3 V + k LSB at all corners, at the ramp's resolution of 0.1 LSB, and the top
transition, 0.71 LSB late at ff_cold with the first cut (`signoff sim` run on
commit 50801fd), lies 0.09 LSB early there. Near each slice's transition the
input minus its tap departs from its ideal value by at most 5.22 mV at the
sampling edges and 5.46 mV a tenth of a period before them (both at ff_cold).
On the schematic with estimated wire loads, the ramp at tt
(`signoff sim adc_ramp --schematic`, commit 762b8d4) also gave no missing
code, non-monotonic step or sparkle, 3.494 mW and a level error of 0.1 LSB.

power is the analog supply's average over the ramp (3.770 mW at tt) plus the
encoder's power from its routed netlist with extracted parasitics (0.244 mW at
1.2 V, 250 MHz and an input activity of 0.5, from the stock OpenROAD flow).
The clock driver draws 1.66 mW of it. At the other corners the analog supply
alone draws 2.729 mW (ss_cold), 2.901 mW (ss_hot) and 4.828 mW (ff_cold at
1.32 V).

The model's levels are the converter's own thresholds, bisected on the shared
input beside the ramp at its corner, and its taps are the ladder's operating
point. They lie within one step of the ramp (0.1 LSB) of the transistor levels
at every corner. At tt the bisected offsets are -0.88 to 1.41 mV and the
model's delay is 0.936 ns.

The transfer curve of the transistor ramp at each corner is shown in the
following figure, with the ideal staircase.

.. figure:: lovaq_transfer.png

   Code against the source voltage, 0.1 LSB a sample through 250 ohm.

The DNL and INL from the ramp's transition levels, and the model's beside
them, are shown in the following figure. The levels are located to within half
of the ramp's 0.1 LSB step. No bars are drawn, since the yield runs gave no
sigma.

.. figure:: lovaq_linearity.png

   DNL on the ideal 37.5 mV LSB and INL against 0.3 V + k LSB.

5.3 Rows without a value
------------------------

signoff fails a row whose runs give no value. Three rows failed in this way in
CI 95b5ded.

yield gave no value in any of its four runs (ss_cold and ss_hot, samples 1 and
2). Each stopped in the bisection of its 300 slices, because all decisions of
one slice put the input on the same side of its threshold and its flip lay
more than 47.6 mV away. The slice was slice 1 (0.3375 V) at ss_cold and ss_hot
in sample 1, slice 3 (0.4125 V) at ss_cold in sample 2 and slice 2 (0.375 V)
at ss_hot in sample 2.

model_dnl gave no value at ss_cold (slice 2) and ss_hot (slice 1), where the
model bench, which bisects one row of slices on separate sources with mismatch
off, stopped in the same way. At tt and ff_cold it gave 0.25 and 0.02 LSB. At
tt its levels lay 19.7 to 40.9 mV below their taps and its delay was 2.09 ns,
against offsets of -0.88 to 1.41 mV and a delay of 0.936 ns from the
converter's own bisection beside the ramp and at most 0.4 mV from the offset
bench. The bisection of slices on separate sources, which both benches use,
therefore does not yet follow this slice. The yield has no figure in this run,
and model_dnl none at the slow corners.

startup_settle gave no value at ss_cold, after the 1 us ramp or from the
zero-current state. In both runs the transient ended, and the DC sweep of vdd
that follows it stopped at 0.03 V ("Timestep too small" at node c1 of the
clock driver). The bench checks the settled current against that sweep and
gave no figure without it. The other six runs settled within 72 ns, which is
the row's worst value in the table.

None of these rows stands on the open list, and the run therefore ended
SIGNOFF FAIL rather than SIGNOFF OPEN.

The slice decks of the yield and model benches started deciding 8 ns after a
0.5 ns supply ramp, while each slice's bias, which takes about 60 ns from zero
at ss_cold, was still starting. At -40 C the start-up deck's DC sweep met
nodes that no conducting device reached. Commit 6140ba3 holds the slice decks'
clock in reset for 200 ns and gives the start-up deck a 1e12 ohm shunt on
every node (note on the slice decks at ss_cold). On that commit `signoff sim`
gave model_dnl 0.04 LSB and a start-up time of 72 ns at ss_cold on the
extracted slice. Its CI run had not finished the yield, model and start-up
benches when this was written, so the yield of this slice is not measured
yet.

5.4 Crossings
-------------

`make crossings` runs each block's shortest bench where the specification's
ranges cross: fast transistors at 85 C and 1.08 V with fast passives
(ff_hot_low), and typical transistors with slow and with fast passives. Its
run of 2026-12-26 on commit 5adfd5a, whose circuit and drawing are those of
95b5ded, ended with exit status 0 on the extracted slice and gave the figures
in the following table.

====================================  =================  =================  =================
Bench                                 ff_hot_low         tt_slow_passives   tt_fast_passives
====================================  =================  =================  =================
Decision time, worst of 3 thresholds  0.831 ns           1.071 ns           0.798 ns
Decision time, 15 thresholds          0.763 to 0.831 ns  0.949 to 1.071 ns  0.726 to 0.798 ns
Kickback, worst input and threshold   18.19 mV           3.29 mV            5.97 mV
Ladder tap error                      4.99 mV            4.33 mV            4.93 mV
Ladder residue                        5.9 %              11.8 %             6.0 %
Clock edge                            54.5 ps            52.5 ps            51.8 ps
Clock crossing skew                   9.0 ps             8.2 ps             8.2 ps
====================================  =================  =================  =================

The kickback at ff_hot_low and 0.8625 V, 18.19 mV, lies within the 20 mV limit
with little margin.

6. Timing
=========

The input is sampled at each rising edge of CLK, which follows clk_in through
the clock driver. A slice's SR output changes one decision time later and then
holds, so the register samples decision n at rising edge n + 1 of clk_logic,
and the code of the input sampled at edge n is valid after edge n + 1. The
decision must end within the 2 ns evaluation half period.

The timing figures of CI 95b5ded are listed in the following table. The
decision figures are those of the extracted slice, and the clock figures those
of the clock driver's schematic driving 15 extracted slices.

=====================================  =====  ======  =====  =================================
Parameter                              Min    Max     Unit   Where
=====================================  =====  ======  =====  =================================
Decision time, 1 mV differential       0.645  1.182   ns     ff_cold 0.8625 V, ss_hot 0.3375 V
Decision time, 15 thresholds, ss_cold  1.084  1.199   ns     0.8625 V, 0.525 V
Fastest decision, 100 mV differential  0.426          ns     ff_cold, 0.8625 V
CLK and CLKB edge, 10 to 90 %          36.97  76.21   ps     ff_cold, ss_hot
CLK to CLKB crossing skew              6.806  12.305  ps     ff_cold, ss_cold
Clock skew between slices              0.190  0.207   ps     ss_cold, ff_cold
Latency, sampling edge to valid code   1      1       cycle
=====================================  =====  ======  =====  =================================

The decision time against the differential input is shown in the following
figure. The points are the decision bench at all corners and thresholds of CI
95b5ded, the slower of the rising and falling decisions at 1 mV and the faster
at 100 mV. The decision sweep over the differential input (`make overdrive`)
was not run on this slice.

.. figure:: lovaq_decision.png

   Decision time against the differential input, with the 1.5 ns limit.

Between the named thresholds the decision at ss_cold is slightly slower, since
both input pairs have the least gate drive there at 1.08 V and -40 C. The
decision at all 15 thresholds at ss_cold (decision_time_taps_ss_cold, CI
95b5ded) is listed in the following table.

==========  ==========  ==========  ==========
Threshold   Decision    Threshold   Decision
==========  ==========  ==========  ==========
0.3375 V    1.151 ns    0.6375 V    1.139 ns
0.375 V     1.166 ns    0.675 V     1.127 ns
0.4125 V    1.166 ns    0.7125 V    1.116 ns
0.45 V      1.170 ns    0.75 V      1.104 ns
0.4875 V    1.196 ns    0.7875 V    1.094 ns
0.525 V     1.199 ns    0.825 V     1.085 ns
0.5625 V    1.177 ns    0.8625 V    1.084 ns
0.6 V       1.156 ns
==========  ==========  ==========  ==========

The worst, 1.199 ns at 0.525 V, lies 0.30 ns inside the 1.5 ns limit. At
ff_cold the same bench at all 15 thresholds gave 0.645 to 0.749 ns, worst at
0.3375 V (`make crossings` of section 5.4). The schematic with estimated wire
loads (commit 3ed7fdf) gave 1.089 ns at worst at ss_cold (0.4875 V) and 1.051
ns at ss_hot (0.3375 V) over the 15 thresholds.

7. Layout
=========

The slice is drawn with the kit's SG13_dev PCells through klayout.db, from a
placement table and explicit routes with no general router (`make gds`). It is
36.0 um wide and 69.5 um tall (2502 um2), so 15 slices abut in a row 540 um
long at a pitch of 36 um. vdd and vss run through the slice on Metal1 rails,
and CLK, CLKB and inp on Metal2.

The slice is built up in rows from the bottom. The nMOS tail row also holds
the nMOS half of the reference, the start-up devices and the reference
resistor. Above it lie the precharge, early-reset, restore and clamp devices
of FP and FN, the nMOS cascodes and the nMOS input pair, which sits just below
the input lines. The pMOS input pair, the pMOS cascodes with the
pre-discharge, early-reset, restore and clamp devices of RP1 and RN1, and the
pMOS tail row with the pMOS half of the reference follow above the input lines
as a mirror image of the nMOS side. Above the middle vdd rail, the latch, both
second stages, the decision inverters and the SR latch share a pMOS row and an
nMOS row with the latch channel between them, and the early-reset NOR takes
two rows at the top.

The nMOS input pair is drawn common-centroid as A B B A with two fingers a
device, and the pMOS pair as A A B B B B A A with four, each between shorted
dummies on its rail. Each pair's cascodes are drawn as mirrored devices
directly above its array, on its drain lines. Every other device and net with
a partner is drawn as its mirror image about the slice's centre line. The
reference is one instance, and its columns that cross the signal area are
drawn as mirrored pairs (note on the drawn slice that decided one way only).
The long columns of fps, rp1s and the early-reset lines run on Metal4 (note on
the decision time of the drawn slice at ss_cold and 0.3375 V). The slice is
shown in the following figure, drawn by `make plot` on commit 530678f. Since
then two drain-line columns of the pairs have been lengthened to match their
partners, and the drawing is otherwise that of commit 95b5ded.

.. figure:: lovaq_comparator_layout.png

   The comparator slice.

The checks of the drawn slice are listed in the following table. The first
four come from the slice's configuration in CI 95b5ded, which ended SIGNOFF
PASS, and the last three from runs of 2026-12-26 on commit 5adfd5a, whose
drawing is that of 95b5ded.

============================================  ==============  ============================
Check                                         Run             Result
============================================  ==============  ============================
Kit DRC, main deck                            CI 95b5ded      no violation
LVS, Magic and netgen                         CI 95b5ded      93 devices and 8 ports match
Extraction, capacitance only                  CI 95b5ded      285.6 fF of wiring
Decision time, extracted, 4 corners by 3 vcm  CI 95b5ded      met, 0.644 to 1.182 ns
Kit DRC, maximal deck, slice and a row of 15  commit 5adfd5a  clean
Kit KLayout LVS                               commit 5adfd5a  netlists match
Own LU.b and wide-metal spacing check         commit 5adfd5a  clean
============================================  ==============  ============================

The maximal deck was run with `run_drc.py --mp=1 --no_density`. The kit's
density and antenna rules were not run, since density fill is not drawn on a
lone slice.

Of the internal nets that the extraction of the slice on commit 5adfd5a lists,
those in the following table carry more than 5 fF of wiring. The drain lines
of the nMOS pair (dp and dn, 4.59 and 4.10 fF) differ by 10.7 %, which the
offset with mismatch off covers (section 5.1).

============  ===============  ============  ===============
Net           Wiring           Net           Wiring
============  ===============  ============  ===============
fp, fn        5.44, 5.44 fF    bn, bp        9.03, 9.20 fF
fps, fns      8.39, 8.41 fF    outn, outp    9.98, 9.98 fF
rp1, rn1      5.85, 5.91 fF    ndone         17.70 fF
rp1s, rn1s    9.09, 9.16 fF    done          10.93 fF
tn            5.95 fF          tp            11.10 fF
xf            5.40 fF
============  ===============  ============  ===============

The open list names seven of these nets against the 5 fF aimed at (section 9).
rp1 and rn1, the pairs' common sources tn and tp and the latch foot xf also
lie above it. The decision row is met with this wiring.

8. Planted faults
=================

Each planted fault is a patch applied to a copy of the project, and the row or
check that must catch it is run on that copy. The faults are listed in the
following table, with what each run gave.

====================================  =======  =============================  ====================================
Fault                                 Part     Caught by                      Result
====================================  =======  =============================  ====================================
nMOS cascodes' gates on CLK           slice    kickback                       caught, 39.96 to 137.6 mV
Ladder segment 8 at twice its length  ladder   model_dnl, through the model   not judged, the row fails without it
Substrate ties left out of the slice  layout   DRC (LU.b)                     caught, 47 markers
Substrate ties left out of the slice  layout   own LU.b check (`make rules`)  caught
Majority replaced by the middle bit   encoder  encoder_bench                  caught, 1497 failures
====================================  =======  =============================  ====================================

All faults were run in CI 95b5ded. The kickback fault wires the gates of the
nMOS cascodes to CLK in place of vdd, in the netlist and in the layout script
alike, and its build redraws the slice, which signoff extracts again. In reset
the cascodes are then off and the pair's drains fall to its common source, so
at every clock edge they swing back and kick the inputs through the pair's
gate charge. The kick rose to 39.96 mV at its lowest (ss_cold, 0.3375 V) and
137.6 mV at its highest (tt, 0.8625 V), outside the limit at all 12 points.

The ladder fault is aimed at the model's DNL with mismatch off, which takes a
minute or two a corner, rather than at the yield, which would rerun the 300
slices at both slow corners. Since model_dnl gave no value at the slow corners
without the fault (section 5.3), signoff judged that the fault could catch
nothing, and the faults check of the converter failed. With the fault the
model bench gave 0.25 LSB at tt and 0.24 LSB at ff_cold, against 0.25 and 0.02
LSB without it, and again no value at the slow corners. The substrate-tie
fault is run by the slice's configuration, which ended SIGNOFF PASS.

9. What was not run
===================

The mismatch ramp of the whole converter (`make ramp-mismatch`) and the offset
sigma over 100 draws (`make offset-100`) were not run on this slice. Their
earlier runs were made on the first cut and do not apply to it. The offset
sigma rests on the 20 fixed draws of the row, and the whole converter has not
been run with mismatch on this slice. The yield row, which judges mismatch on
the model, gave no value (section 5.3). The decision sweep over the
differential input (`make overdrive`) was not run on this slice either. The
decision time at all 15 thresholds was run on the extracted slice at ss_cold
(CI 95b5ded), at ff_cold and at the three crossings (`make crossings`), at
ss_hot only on the schematic, and at tt not at all.

No noise estimate was made. The transient runs are noiseless, so the decision
time and the offset hold no noise.

One item stands on the open list. It names seven internal signal nets or net
pairs of the drawn slice that carry more than the 5 fF of extracted wiring
aimed at (section 7), with which the decision row is met. The note on the
always-conducting stage also records, on the schematic, that in a decision
much slower than the bench's (0.1 mV of input) the FP clamp lets FP fall to 21
mV above the cascode's source at ss_hot and 0.8625 V, less than a saturation
voltage. The decision bench at 1 mV and the kickback bench at 10 mV decide
before FP gets there.

The model's yield takes the systematic part of each level from slices on
sources of their own rather than from the converter (note on the model
levels).
