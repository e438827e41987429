# Lovaq

Lovaq is a 4-bit, 250 MS/s flash ADC for the baseband of a wideband radio receiver, designed at transistor level on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. Its input range is 0.3 to 0.9 V, so one LSB is 37.5 mV and the 15 thresholds lie at 0.3 V + k LSB (0.3375 to 0.8625 V).

Each of the 15 comparator slices is a three-stage dynamic comparator whose first stage pairs an nMOS-input preamplifier with a complementary pMOS-input one, after "Design a Three-Stage Comparator and Its Modified Version With Fast Speed and Low Kickback" (section III). Its latch has a second input pair driven by the pMOS path, so that either preamplifier alone can make the decision at the ends of the range. The slices' SR outputs form a thermometer code, which a SystemVerilog encoder corrects for single bubbles, converts to binary and registers.

## 1. Block diagram

```
          vrefp --10 ohm--+
                          |
        [lovaq_ladder: 16 rppd of 70 ohm, 0.35 pF cap_cmim at each tap]
                          | tap15 ... tap1, each through a 3.75 kohm feed resistor
                          v
 vin --+--> [slice 15] --q15--+
       +--> [slice 14] --q14--+     +----------------------------+
       |        ...           +---> | lovaq_encoder (RTL)        | --> code[3:0]
       +--> [slice 1]  --q1 --+     | 3-input majority, ROM,     |
               ^    ^               | output register            |
               |    |               +----------------------------+
             CLK  CLKB                            ^ clk_logic
        [lovaq_clock_driver] <---- clk_in         |
                          |
          vrefn --10 ohm--+
```

The blocks and their ports are listed in the following table.

| Block | File | Ports, in order |
|---|---|---|
| Comparator slice | spice/lovaq_comparator.spice | inp inn clk clkb q qb vdd vss |
| Reference ladder | spice/lovaq_ladder.spice | vrefp vrefn tap1 ... tap15 vss |
| Clock driver | spice/lovaq_clock_driver.spice | clk_in clk clkb clk_logic vdd vss |
| Analog top | spice/lovaq_adc.spice | vin clk_in vrefp vrefn q1 ... q15 clk_logic vdd vss |
| Encoder | rtl/lovaq_encoder.sv | clk rst_n therm[14:0] code[3:0] |

q is high when inp is above inn. Slice k compares vin with tap k, so code n means that n thresholds lie below the input. The code of the input sampled at rising clock edge n is valid after edge n + 1.

## 2. Results

The figures below come from two sets of runs. The comparator benches (decision, offset and kickback), the ladder and the clock driver are those of the CI run on a clean clone of commit 2e5ea67 (2026-12-26), whose slice, ladder, clock driver and benches are unchanged since. adc_ramp, model, encoder and flow come from `signoff sim` runs of 2026-12-26 on commit 50801fd, and yield from runs on commit 3dddf47, one bench over the corners of its rows. The commits between change only how the bisection decks read a slice's output and how the slice decks start, and the model bench gave the same 0.03 LSB at tt on both. Every comparator bench, the ramp and the yield bench simulate the extracted slice (capacitance only, from Magic), since signoff/lovaq.toml gives the comparator cell its layout. The worst value over the corners and thresholds that a row names is given, with where it falls. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C). The datasheet (doc/datasheet.rst) gives every row with its run, and the plots.

The rows of the specification are listed in the following table.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.484 ns | ss_cold, 0.6 V | extracted | met |
| decision_time (signoff/slice.toml) | at most 1.5 ns | 1.477 ns | ss_cold, 0.6 V | extracted | met |
| decision_time_stretch | at most 0.8 ns, tt | 0.879 ns | tt, 0.6 V | extracted | missed (stretch) |
| offset_sigma (20 samples) | at most 4 mV | 3.78 mV | ss_hot, 0.3375 V | extracted | met |
| kickback | at most 20 mV | 210.1 mV | tt, 0.8625 V | extracted | unmet, open |
| kickback_stretch | at most 10 mV, tt | 210.1 mV | tt, 0.8625 V | extracted | missed (stretch) |
| ramp_missing_codes_tt, ramp_missing_codes | 0 | 0 | every corner | extracted | met |
| ramp_nonmonotonic_tt, ramp_nonmonotonic | 0 | 0 | every corner | extracted | met |
| ramp_sparkles_tt, ramp_sparkles | 0 | 0 | every corner | extracted | met |
| power (tt) | at most 5 mW | 4.039 mW | tt | extracted, with the routed encoder | met |
| model_levels | at most 0.2 LSB | 0.1 LSB | every corner | model against the extracted ramp | met |
| yield (2 samples) | at least 95 % | 99.9 % | ss_hot, sample 1 | model, from the extracted slice | met |
| encoder_bench | 0 | 0 | | model and RTL in Icarus | met |
| encoder_reset | 0 | 0 | | RTL in Icarus | met |
| flow_route_violations | 0 | 0 | | routed encoder | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1.415 ns, 0.350 ns | slow library | routed encoder | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.081 ns, 0.184 ns | fast library | routed encoder | met |

The offset sigma is 2.35 to 3.78 mV over the six points, and the decision time 0.474 to 1.484 ns over the twelve. A run with 60 samples at the same six points (`--samples 60`, commit a79bda8, with the earlier idle-slice clock load of 405 fF and 725 fF, which gave 3.81 mV on the first 20) gave 2.63 to 3.69 mV, worst at ss_hot and 0.3375 V, and its second group of 20 samples alone gave 4.20 mV there and 4.07 mV at ss_hot and 0.8625 V, so the row is met on its fixed draws with little margin. The kickback peak is almost all common mode: the differential kick over the same runs is 4.1 to 9.3 mV. The note on the kickback peak lists the input stages tried against it. Between the named thresholds the decision time at ss_cold exceeds the limit (section 4.1).

The transition levels of the ramp, as the error against 0.3 V + k LSB at the ramp's resolution of 0.1 LSB, are listed in the following table.

| Corner | Transitions 1 to 5 (LSB) | 6 to 10 (LSB) | 11 to 15 (LSB) |
|---|---|---|---|
| tt | 0.21, 0.11, 0.01, 0.01, -0.09 | 0.01, 0.01, 0.11, 0.11, 0.21 | 0.21, 0.11, 0.21, 0.31, 0.31 |
| ss_cold | 0.51, 0.41, 0.21, 0.11, -0.09 | -0.09, -0.09, -0.09, -0.09, -0.09 | 0.01, 0.11, 0.21, 0.31, 0.41 |
| ss_hot | 0.31, 0.21, 0.11, 0.01, 0.01 | 0.01, 0.01, -0.09, 0.01, 0.01 | 0.01, 0.11, 0.11, 0.21, 0.31 |
| ff_cold | 0.11, 0.01, -0.09, -0.09, -0.19 | -0.19, -0.09, 0.01, 0.11, 0.21 | 0.31, 0.51, 0.61, 0.61, 0.71 |

The top transition lies 0.71 LSB late at ff_cold, against 1.0 LSB on the schematic with the estimated wire loads. The note on the top transition describes it.

power is the analog supply's average over the ramp (3.795 mW) plus the encoder's power from its routed netlist with extracted parasitics (0.244 mW: the stock OpenROAD flow on sg13g2_stdcell, OpenSTA at the typical library, 1.2 V, 250 MHz and an input activity of 0.5), which replaces the 0.145 mW of the synthesised netlist without wires. The clock driver draws 1.60 mW of it (clock_driver bench). At the other corners power_mw reads 2.85 mW (ss_cold), 3.06 mW (ss_hot) and 5.21 mW (ff_cold at 1.32 V, with the typical encoder figure); the row is judged at typical only.

The project's own rows, for the targets of the architecture's sections on the ladder and the clock driver and for the model's linearity with mismatch off, are listed in the following table.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| ladder_tap_error | at most 5 mV | 4.85 mV | ff_cold |
| ladder_tau (tt) | at most 1.0 ns | 0.762 ns | tt |
| ladder_residue | at most 15 % | 11.2 % | ss_cold |
| clock_edge | at most 80 ps | 65.7 ps | ss_hot |
| clock_crossing_skew | at most 15 ps | 5.18 ps | ss_hot |
| clock_slice_skew | at most 10 ps | 0.17 ps | ff_cold |
| clock_power (tt) | at most 2.2 mW | 1.60 mW | tt |
| model_dnl | at most 0.5 LSB | 0.08 LSB | ss_cold |

Other figures of the same runs, printed but not judged: the decision time at a large overdrive is 0.340 ns at its fastest (ff_cold, 0.3375 V), and near each slice's transition the input minus its tap departs from its ideal value by at most 8.5 mV at the sampling edges (ff_cold, tap 15) and 7.7 mV a tenth of a period before them (ss_cold, tap 6).

### 2.1 Model and yield

The real-number model (model/lovaq_adc_model.sv) compares its input with 15 levels at each rising clock edge and drives the thermometer one decision delay later into the RTL encoder. Each level is a tap voltage plus a systematic offset plus, with mismatch on, a normal draw with that threshold's sigma. The parameters come from a file that each bench writes from its own block runs at the corner of the run. No bench reads another's results.

In adc_ramp the 15 thresholds are bisected in the converter itself, one after another, on the shared input through the 250 ohm source, in a second ngspice run beside the ramp (five decisions each, to 1.25 mV). The taps are the ladder's operating point. The model then converts the inputs that the transistor ramp sampled, and level_error_lsb is the largest difference between the two sets of transition levels. Both are located at the ramp's 0.1 LSB, so a figure of 0.1 LSB means that the levels fall within one ramp step of each other. Slices bisected on sources of their own, as first planned, missed the row by 0.34 LSB at tt, because they miss the kick that the other 14 slices put on the shared input (note on the model levels).

The yield bench bisects 300 slices in lockstep, 20 rows of 15 on sources of their own through 3.75 kohm, each row with its own ladder and clock driver, in four decks of five rows, two at a time. The decks start from a supply ramp without an operating point, since one mismatch draw at ss_cold gave none (note on the yield deck). Each deck takes a fixed seed derived from the sample's, since decks alike with one seed would draw alike. The sigma and mean of each threshold's 20 levels go to the model, which draws 1000 instances with the sample's seed and counts those with every |DNL| at or below 0.5 LSB (on the ideal 37.5 mV LSB, from a sweep of 0.01 LSB a sample) and no missing code. The model bench (the project's row model_dnl) bisects one row of slices the same way with mismatch off and gives the model's worst DNL, which the ladder fault moves.

The sigma of the 15 thresholds over 20 rows is 1.9 to 3.8 mV at ss_cold and 1.6 to 4.3 mV at ss_hot, in the two samples at each corner. The yield is 100 % in both samples at ss_cold and 99.9 % and 100 % at ss_hot, where one instance of 1000 has a DNL of 0.51 LSB. With the ladder fault, segment 8 at twice its length, the model's DNL with mismatch off rises from 0.02 to 0.08 LSB to 0.55 LSB at every corner (`signoff sim signoff/lovaq.toml model` on a patched copy of commit 50801fd).

## 3. Slice layout

layout/lovaq_comparator.py draws the slice with the kit's SG13_dev PCells through klayout.db (`make gds`, into build/gds). The slice is 30.0 um wide, so 15 slices abut in a row at that pitch, and 86.95 um tall. The pMOS preamplifier lies below the input lines, in one n-well, and the nMOS preamplifier above them as its mirror image, with the latch, buffers and SR latch at the top. Every matched pair of devices and nets outside the two input pairs is a mirror image about the slice's centre line, and inp and inn change places at that line so that each runs half its length beside either side. Every port is labelled on metal in the top cell. doc/lovaq_comparator_layout.png, written by layout/plot_layout.py, shows it.

![Slice layout](doc/lovaq_comparator_layout.png)

Each input pair is drawn common-centroid, as one array of eight fingers in the order A A B B B B A A between a shorted dummy at each end on its rail (vss for the nMOS pair, vdd for the pMOS pair). Every drain strip is shared by two fingers of its own device, so both devices have equal drain strips and their centroids on the array's centre, and a linear process gradient along the slice adds no offset. The pMOS pair has four fingers a device for this, at the same width and length. The common source runs on the Metal2 line nearest the array's far edge. The two drain lines below it change heights at the centre, one on a Metal2 step and the other on a Metal3 bridge over it, so that each drain runs half the array's length at either height, and both leave the array at the upper height, A to the left and B to the right. A column of another net that crosses an array sees the same device at its own x and at its mirror image, so these arrays are not mirror images of themselves as the rest of the slice is.

With mismatch off, the systematic offset of the extracted slice is listed in the following table (`signoff sim signoff/lovaq.toml offset --samples 0 --at vcm=0.3375,0.6,0.8625`, bisection to 0.1 mV, commit f772c1a). The bridge takes drain A in both pairs, since the bridge on drain B gave offsets down to -2.55 mV at ff_cold and 0.3375 V in a trial drawing. Part of what remains comes from couplings that are not mirror images, such as those of stopn and stopp, whose twin Metal3 columns cross both arrays and so see the same device on both sides.

| Corner | 0.3375 V (mV) | 0.6 V (mV) | 0.8625 V (mV) |
|---|---|---|---|
| tt | 0.65 | -0.05 | -0.25 |
| ss_cold | 0.35 | -0.05 | -0.15 |
| ss_hot | 0.35 | -0.05 | -0.15 |
| ff_cold | 1.55 | 0.35 | 0.05 |

The checks of the drawn slice are listed in the following table. The signoff results are from `signoff run signoff/slice.toml` of 2026-12-25 on commit f772c1a, which ended SIGNOFF PASS, and the kit's own DRC, LVS and the project's rule check were run on the same drawing.

| Check | Command | Result |
|---|---|---|
| Kit DRC (main deck), in signoff | `signoff run signoff/slice.toml` | 0 errors |
| Kit DRC, maximal deck, on the slice and on a row of 15 slices | the kit's run_drc.py, `--mp=1 --no_density` | 0 violations |
| LVS (Magic and netgen), in signoff | `signoff run signoff/slice.toml` | match |
| Kit KLayout LVS | `python3 layout/lvs_netlist.py` | netlists match |
| Own LU.b and wide-metal spacing check | `make rules` | clean |
| Decision time of the extracted slice, 4 corners by 3 thresholds | `signoff run signoff/slice.toml` | met, 0.47 to 1.47 ns, worst at ss_cold and 0.6 V |
| Planted fault: substrate ties left out | the same run | caught by DRC and by `make rules` |

The extracted wiring is several times the estimates with which the schematic was first sized: 9 fF on fp and fn, 9.5 fF on rp and rn, 14 fF on rp1 and rn1, 11 fF on the latch outputs and 18 fF on stopn and stopp, against 1 to 3 fF. The kit's models give the schematic's devices source and drain areas of their own, so the difference is mostly wiring, and it adds about 0.3 ns to the decision at ss_cold. The netlist no longer holds wire estimates, so the converter's benches run on the extracted slice and `--schematic` runs the bare netlist. Density fill is not drawn, so the kit's density rules are not run on a lone slice.

## 4. Runs outside CI

### 4.1 Crossings

`make crossings` runs each block's shortest bench at the corners where the specification's ranges cross: fast transistors at 85 C and 1.08 V with fast passives (ff_hot_low), and typical transistors with slow (tt_slow_passives) and with fast passives (tt_fast_passives). It also runs the decision bench at all 15 thresholds at ss_cold and ff_cold. The run of 2026-12-25 on commit 78f3fec, on the extracted slice (build/signoff/crossings and build/signoff/decision_taps), gave the figures below, and exited with status 1 because the kickback row fails at the crossings and the decision row fails between the thresholds at ss_cold.

| Bench | ff_hot_low | tt_slow_passives | tt_fast_passives |
|---|---|---|---|
| decision time, worst threshold | 0.870 ns | 0.882 ns | 0.876 ns |
| kickback, worst threshold | 216 mV | 210 mV | 210 mV |
| ladder tap error / residue | 4.99 mV / 4.6 % | 4.33 mV / 10.9 % | 4.93 mV / 4.7 % |
| clock edge / crossing skew | 47.3 ps / 5.0 ps | 45.2 ps / 4.1 ps | 44.7 ps / 4.1 ps |

Every row holds at the crossings except kickback, which is open at every corner. At the 15 thresholds the decision time is 0.47 to 0.56 ns at ff_cold. At ss_cold it is listed in the following table.

| Threshold (V) | 0.3375 | 0.375 | 0.4125 | 0.45 | 0.4875 | 0.525 | 0.5625 | 0.6 |
|---|---|---|---|---|---|---|---|---|
| Decision (ns) | 1.346 | 1.423 | 1.522 | 1.637 | 1.799 | 1.671 | 1.560 | 1.484 |

From 0.6375 to 0.8625 V it is 1.37 to 1.43 ns. The five thresholds from 0.4125 to 0.5625 V miss the 1.5 ns limit, worst at 0.4875 V, where both input pairs have the least gate drive at 1.08 V and -40 C. The row names only the first, middle and last thresholds, which are met. The case stands on the open list, and the note on the decision time between the lower thresholds gives its cause and the attempts so far. The decision still ends inside the 2 ns evaluation half period, and the ramp at ss_cold converts without a missing code.

### 4.2 Mismatch on the whole converter

`make ramp-mismatch` runs the full-scale ramp at ss_cold with three fixed mismatch seeds (samples 1 to 3 of signoff's seeds) on the extracted slice. In the run of 2026-12-25 on commit f772c1a (build/signoff/ramp_mismatch, exit status 0) every sample converted with no missing code, no non-monotonic step and no sparkle. The transition levels, read from the source voltage at the first conversion of each code at the ramp's resolution of 0.1 LSB, are listed below as the error against 0.3 V + k LSB.

| Transition | Samples 1, 2, 3 (LSB) | Transition | Samples 1, 2, 3 (LSB) |
|---|---|---|---|
| 1 | 0.51, 0.51, 0.61 | 9 | 0.01, -0.09, -0.19 |
| 2 | 0.51, 0.31, 0.41 | 10 | -0.09, -0.09, 0.01 |
| 3 | 0.21, 0.21, 0.41 | 11 | 0.11, 0.01, -0.19 |
| 4 | 0.21, 0.01, 0.21 | 12 | -0.19, 0.01, 0.01 |
| 5 | 0.01, 0.01, 0.01 | 13 | 0.11, 0.31, 0.21 |
| 6 | -0.29, -0.09, -0.19 | 14 | 0.21, 0.31, 0.21 |
| 7 | -0.09, -0.19, -0.09 | 15 | 0.31, 0.41, 0.41 |
| 8 | 0.01, 0.01, 0.01 | | |

The spread between samples is at most 0.3 LSB (transition 11). The common part, late by up to 0.61 LSB at transition 1 and by up to 0.41 LSB at transition 15, is also in the ramp without mismatch (section 2). Its causes (the ramp's resolution, the decision delay at ss_cold, the kick on the shared input and the ladder's tap errors are candidates) were not separated in this run. The codes between transitions are 0.7 to 1.3 LSB wide in these three samples, at the ramp's resolution of 0.1 LSB. The yield row judges this statistically on the model (section 2.1).

## 5. Building and testing

The project needs the tools of its machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, GNU make, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff runs every bench at the corners of the specification and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which `make check` prints.

The test command is

    make check

It builds the encoder for d_cosim, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls it.

The main job, the whole converter on a full-scale ramp at the typical corner, runs with

    make ramp

and prints missing_codes, nonmonotonic_steps, sparkles, power_mw, the input error against each tap at the sampling edges, and level_error_lsb, the distance between the model's transition levels and the transistors'. It ends with status 0 when the converter works. The rows are judged by `signoff run` alone.

## 6. Run time

.ci/run on a clean clone of commit e349ec9 took 3489 s (58 min) on 8 cores with an empty HOME, one ngspice thread a run, inside the 90-minute aim for the whole run and over the specification's 30-minute aim. It ended with exit status 0: signoff/lovaq.toml SIGNOFF OPEN, with 26 of its 27 spec items met, only the kickback row of the open list failing and both of its faults caught, and signoff/slice.toml SIGNOFF PASS. Its figures are those of section 2. The time of each run, read from the first and last files of its run folder, is listed against the budget of the architecture's section on budgets in the following table.

| Bench | Runs | Time a run | Budget a run |
|---|---|---|---|
| decision | 4 corners by 3 thresholds | 0.21 to 0.31 min | 1.5 min |
| kickback | 4 by 3 | 0.08 to 0.13 min | 1.5 min |
| offset | 2 by 3 by 20 samples | 0.37 to 0.57 min | 0.4 min |
| adc_ramp, ramp and model thresholds side by side | 4 | 41.4 to 56.0 min | 14 min |
| yield, two decks at a time | 2 corners by 2 samples | 26.2 to 28.1 min | 16 min |
| model | 4 | 1.3 to 1.4 min | none set |
| encoder | 1 | under 0.1 min | 10 min with the flow |
| flow | 1 | 1.7 min | 10 min with the encoder |
| ladder | 4 | 0.28 to 0.34 min | none set |
| clock_driver | 4 | 2.7 to 3.7 min | none set |
| signoff/slice.toml (DRC, LVS, extraction, 12 decision runs, 2 faults) | 1 | under 1 min | none set |
| faults of signoff/lovaq.toml (ladder fault at 4 corners, encoder fault) | 1 | 1.4 min | none set |

adc_ramp and the yield bench each run two ngspice processes at a time, so for most of the run 16 processes shared the 8 cores and every run took about twice its time on an idle core. Alone, the ramp takes 16 to 30 min and the threshold bisection beside it 9 to 17 min, and a yield sample about 14 min (`signoff sim` runs of section 2). The comparator benches drive the clock driver into a lumped load equal to the clock pins of 14 idle slices (benches/slice_loads.spice), which took the decision bench from about 3 min to under 0.3 min a run. The ramp, 163 conversions of the whole converter with the encoder in d_cosim, is over its budget and sets the run's length, with ss_cold the last to finish. adc_ramp also runs the encoder's flow for the routed power, about a minute. The yield bench's 300 slices took 56 min at ss_cold in one deck on a lightly loaded machine, since ngspice steps a deck at the union of its slices' switching times, and four decks of five rows, two at a time, cut that to 13.7 min.

## 7. Open items

Everything not met or not built yet stands in signoff/pending with its reason. These are the kickback row, which six recorded input stages have not met, the planted kickback fault, which no row can catch while that row is missed, and the decision time between the lower thresholds at ss_cold, outside the row's three thresholds.
