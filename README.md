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

The figures below come from `signoff sim` runs of 2026-12-25, one bench at a time over the four corners of the specification: decision and kickback at the three thresholds and offset with its 20 fixed-seed samples at ss_cold and ss_hot on commit 78f3fec, and adc_ramp, ladder and clock_driver on commit f772c1a, whose slice and benches for those three are the same. Every comparator bench and the ramp simulate the extracted slice (capacitance only, from Magic), since signoff/lovaq.toml gives the comparator cell its layout. The worst value over the corners and thresholds that a row names is given, with where it falls. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C).

The rows of the specification are listed in the following table.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.484 ns | ss_cold, 0.6 V | extracted | met |
| decision_time (signoff/slice.toml) | at most 1.5 ns | 1.474 ns | ss_cold, 0.6 V | extracted | met |
| decision_time_stretch | at most 0.8 ns, tt | 0.879 ns | tt, 0.6 V | extracted | missed (stretch) |
| offset_sigma (20 samples) | at most 4 mV | 3.78 mV | ss_hot, 0.3375 V | extracted | met |
| kickback | at most 20 mV | 210.1 mV | tt, 0.8625 V | extracted | unmet, open |
| kickback_stretch | at most 10 mV, tt | 210.1 mV | tt, 0.8625 V | extracted | missed (stretch) |
| ramp_missing_codes_tt, ramp_missing_codes | 0 | 0 | every corner | extracted | met |
| ramp_nonmonotonic_tt, ramp_nonmonotonic | 0 | 0 | every corner | extracted | met |
| ramp_sparkles_tt, ramp_sparkles | 0 | 0 | every corner | extracted | met |
| power (tt) | at most 5 mW | 3.939 mW | tt | extracted | met |
| model_levels, yield, encoder_bench, encoder_reset, flow rows | | no figure | | | open: not built |

The offset sigma is 2.35 to 3.78 mV over the six points, and the decision time 0.474 to 1.484 ns over the twelve. A run with 60 samples at the same six points (`--samples 60`, commit a79bda8, with the earlier idle-slice clock load of 405 fF and 725 fF, which gave 3.81 mV on the first 20) gave 2.63 to 3.69 mV, worst at ss_hot and 0.3375 V, and its second group of 20 samples alone gave 4.20 mV there and 4.07 mV at ss_hot and 0.8625 V, so the row is met on its fixed draws with little margin. The kickback peak is almost all common mode: the differential kick over the same runs is 4.1 to 9.3 mV. The note on the kickback peak lists the input stages tried against it. Between the named thresholds the decision time at ss_cold exceeds the limit (section 4.1).

The transition levels of the ramp, as the error against 0.3 V + k LSB at the ramp's resolution of 0.1 LSB, are listed in the following table.

| Corner | Transitions 1 to 5 (LSB) | 6 to 10 (LSB) | 11 to 15 (LSB) |
|---|---|---|---|
| tt | 0.21, 0.11, 0.01, 0.01, -0.09 | 0.01, 0.01, 0.11, 0.11, 0.21 | 0.21, 0.11, 0.21, 0.31, 0.31 |
| ss_cold | 0.51, 0.41, 0.21, 0.11, -0.09 | -0.09, -0.09, -0.09, -0.09, -0.09 | 0.01, 0.11, 0.21, 0.31, 0.41 |
| ss_hot | 0.31, 0.21, 0.11, 0.01, 0.01 | 0.01, 0.01, -0.09, 0.01, 0.01 | 0.01, 0.11, 0.11, 0.21, 0.31 |
| ff_cold | 0.11, 0.01, -0.09, -0.09, -0.19 | -0.19, -0.09, 0.01, 0.11, 0.21 | 0.31, 0.51, 0.61, 0.61, 0.71 |

The top transition lies 0.71 LSB late at ff_cold, against 1.0 LSB on the schematic with the estimated wire loads. The note on the top transition describes it.

power is the analog supply's average over the ramp (3.795 mW) plus the encoder's power from its synthesised netlist (0.145 mW: Yosys on sg13g2_stdcell, OpenSTA at the typical library, 1.2 V, 250 MHz and an input activity of 0.5, without wires). The clock driver draws 1.60 mW of it (clock_driver bench). At the other corners power_mw reads 2.75 mW (ss_cold), 2.96 mW (ss_hot) and 5.11 mW (ff_cold at 1.32 V, with the typical encoder figure); the row is judged at typical only.

The project's own rows, for the targets of the architecture's sections on the ladder and the clock driver, are listed in the following table.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| ladder_tap_error | at most 5 mV | 4.85 mV | ff_cold |
| ladder_tau (tt) | at most 1.0 ns | 0.762 ns | tt |
| ladder_residue | at most 15 % | 11.2 % | ss_cold |
| clock_edge | at most 80 ps | 65.7 ps | ss_hot |
| clock_crossing_skew | at most 15 ps | 5.18 ps | ss_hot |
| clock_slice_skew | at most 10 ps | 0.17 ps | ff_cold |
| clock_power (tt) | at most 2.2 mW | 1.60 mW | tt |

Other figures of the same runs, printed but not judged: the decision time at a large overdrive is 0.340 ns at its fastest (ff_cold, 0.3375 V), and near each slice's transition the input minus its tap departs from its ideal value by at most 8.5 mV at the sampling edges (ff_cold, tap 15) and 7.7 mV a tenth of a period before them (ss_cold, tap 6).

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

The spread between samples is at most 0.3 LSB (transition 11). The common part, late by up to 0.61 LSB at transition 1 and by up to 0.41 LSB at transition 15, is also in the ramp without mismatch (section 2). Its causes (the ramp's resolution, the decision delay at ss_cold, the kick on the shared input and the ladder's tap errors are candidates) were not separated in this run. The codes between transitions are 0.7 to 1.3 LSB wide in these three samples, at the ramp's resolution of 0.1 LSB. The yield row, which judges this statistically, needs the model.

## 5. Building and testing

The project needs the tools of its machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenSTA (`sta`), GNU make, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff runs every bench at the corners of the specification and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which `make check` prints.

The test command is

    make check

It builds the encoder for d_cosim, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls it.

The main job, the whole converter on a full-scale ramp at the typical corner, runs with

    make ramp

and prints missing_codes, nonmonotonic_steps, sparkles, power_mw and the input error against each tap at the sampling edges.

## 6. Run time

.ci/run on a clean clone of commit 2e5ea67 took 2061 s (34 min) on 8 cores with an empty HOME, one ngspice thread a run, inside the 90-minute aim for the whole run and over the specification's 30-minute aim. It ended with exit status 0: signoff/lovaq.toml SIGNOFF OPEN with only items of the open list failing, and signoff/slice.toml SIGNOFF PASS, with every figure of section 2 as given there. The time of each run, read from the first and last files of its run folder, is listed against the budget of the architecture's section on budgets in the following table.

| Bench | Runs | Time a run | Budget a run |
|---|---|---|---|
| decision | 4 corners by 3 thresholds | 0.20 to 0.26 min | 1.5 min |
| kickback | 4 by 3 | 0.09 to 0.10 min | 1.5 min |
| offset | 2 by 3 by 20 samples | 0.35 to 0.58 min | 0.4 min |
| adc_ramp (without the model) | 4 | 22.0 to 33.8 min | 14 min |
| ladder | 4 | 0.25 to 0.29 min | none set |
| clock_driver | 4 | 2.3 to 2.9 min | none set |
| signoff/slice.toml (DRC, LVS, extraction, 12 decision runs, 2 faults) | 1 | under 1 min | none set |

The comparator benches drive the clock driver into a lumped load equal to the clock pins of 14 idle slices (benches/slice_loads.spice), which took the decision bench from about 3 min to under 0.3 min a run. The ramp, 163 conversions of the whole converter with the encoder in d_cosim, is over its budget and sets the run's length. On the extracted slice its slowest corner, ss_cold, takes 34 min, against 26 min on the schematic with the estimated wire loads.

## 7. Open items

Everything not met or not built yet stands in signoff/pending with its reason. The main ones are the kickback row and its planted fault, the decision time between the lower thresholds at ss_cold, the real-number model with the yield and model-agreement rows, and the encoder's own bench and OpenROAD flow.
