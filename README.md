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

All figures below come from the schematic (SPICE netlists, no layout drawn or extracted yet) and from one run, `signoff run signoff/lovaq.toml -j 8` of 2026-12-25 (run folder build/signoff/full2, SIGNOFF OPEN). The worst value over the corners and thresholds that the row names is given, with where it falls. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C).

Rows of the specification:

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.150 ns | ss_hot, 0.8625 V | met |
| decision_time_stretch | at most 0.8 ns, tt | 0.705 ns | tt, 0.6 V | met (stretch) |
| offset_sigma (20 samples) | at most 4 mV | 3.51 mV | ss_hot, 0.8625 V | met |
| kickback | at most 20 mV | 362 mV | ff_cold, 0.8625 V | unmet, pending |
| kickback_stretch | at most 10 mV, tt | 318 mV | tt, 0.8625 V | missed (stretch) |
| ramp_missing_codes_tt, ramp_missing_codes | 0 | 0 | every corner | met |
| ramp_nonmonotonic_tt, ramp_nonmonotonic | 0 | 0 | every corner | met |
| ramp_sparkles_tt, ramp_sparkles | 0 | 0 | every corner | met |
| power (tt) | at most 5 mW | 3.451 mW | tt | met |
| model_levels | at most 0.2 LSB | no figure | | pending: the model is not built |
| yield, encoder_bench, encoder_reset, flow rows | | no figure | | pending: not built |

power is the analog supply's average over the ramp (3.306 mW) plus the encoder's power from its synthesised netlist (0.145 mW: Yosys on sg13g2_stdcell, OpenSTA at the typical library, 1.2 V, 250 MHz and an input activity of 0.5, without wires). The routed figure replaces the latter once the encoder's flow exists. The budget is as follows.

| Part | Value, tt |
|---|---|
| Clock driver with 15 slices' clock load (clock_driver bench) | 1.82 mW |
| Slices, ladder feed and the rest of the analog supply (difference) | 1.48 mW |
| Analog supply in the ramp | 3.31 mW |
| Encoder and output register, synthesised netlist | 0.14 mW |
| power_mw against the 5 mW limit | 3.45 mW |

At the other corners power_mw reads 2.49 mW (ss_cold), 2.65 mW (ss_hot) and 4.41 mW (ff_cold, where the encoder figure is still the typical one); the row is judged at typical only.

The project's own rows, for the targets of the architecture's sections on the ladder and the clock driver:

| Row | Limit | Worst value | Where |
|---|---|---|---|
| ladder_tap_error | at most 5 mV | 4.85 mV | ff_cold |
| ladder_tau (tt) | at most 1.0 ns | 0.959 ns | tt (1.046 ns at ss_cold, printed only) |
| ladder_residue | at most 15 % | 12.4 % | ss_cold |
| clock_edge | at most 80 ps | 74.3 ps | ss_hot |
| clock_crossing_skew | at most 15 ps | 4.84 ps | ss_cold |
| clock_slice_skew | at most 10 ps | 0.19 ps | ff_cold |
| clock_power (tt) | at most 2.2 mW | 1.82 mW | tt |

Other figures of the same run, printed but not judged: the decision time at a large overdrive is 0.265 ns at its fastest (ff_cold, 0.3375 V); the transitions of the ramp, read from the source voltage at the first conversion of each code in the table the bench writes, lie between 5.3 mV early and 17.1 mV late at tt and up to 24.8 mV (0.66 LSB) late at the slow corners, at the ramp's resolution of 3.75 mV; the input against its tap, 0.1 ns before each sampling edge, is within 8.7 mV at every corner.

Not run yet: the comparator benches at all 15 taps, the corners outside CI (ff at 85 C and 1.08 V, typical transistors with slow or fast passives), any layout, extraction, DRC or LVS, the encoder's own bench and flow, the model and the yield bench. The offset figure rests on 20 samples, so its margin of 0.5 mV against the 4 mV limit is within the spread of the estimate; the yield bench will judge it.

## 3. Slice layout

layout/lovaq_comparator.py draws the slice with the kit's SG13_dev PCells through klayout.db (`make gds`, into build/gds). The slice is 30.0 um wide, so 15 slices abut in a row at that pitch, and 82.95 um tall. The pMOS preamplifier lies below the input lines, in one n-well, and the nMOS preamplifier above them as its mirror image, with the latch, buffers and SR latch at the top. Every matched pair of devices and nets is a mirror image about the slice's centre line, and inp and inn change places at that line so that each runs half its length beside either side. Every port is labelled on metal in the top cell. doc/lovaq_comparator_layout.png, written by layout/plot_layout.py, shows it.

![Slice layout](doc/lovaq_comparator_layout.png)

Each input pair is drawn as device A beside its mirror image B, between a shorted dummy at each end on its rail, with identical drain strips, drain lines and gate drops. This is symmetric about the centre line but not common-centroid, which the specification asks for. A first set of ABBA arrays gave the two devices of a pair unequal drain strips, and an A A B B B B A A array for the nMOS pair with equal strips still decided one way in three of the twelve extracted decision runs, so the mirrored pairs are kept and the common-centroid pairs stand on the open list. A process gradient along the slice adds an offset that the extraction does not show.

The checks of the drawn slice are listed in the following table. The signoff results are from `signoff run signoff/slice.toml` of 2026-12-25 on the drawing of the merge 0245fd2, which ended SIGNOFF PASS; the kit's own DRC and LVS were run on the same drawing's parent c00b7ab.

| Check | Command | Result |
|---|---|---|
| Kit DRC (main deck), in signoff | `signoff run signoff/slice.toml` | 0 errors |
| Kit DRC, maximal deck, and a row of 15 slices | the kit's run_drc.py, `--mp=1 --no_density` | 0 violations |
| LVS (Magic and netgen), in signoff | `signoff run signoff/slice.toml` | match, against the netlist less its wire estimates |
| Kit KLayout LVS | `python3 layout/lvs_netlist.py` | netlists match |
| Own LU.b and wide-metal spacing check | `make rules` | clean |
| Decision time of the extracted slice, 4 corners by 3 thresholds | `signoff run signoff/slice.toml` | met, 0.51 to 1.48 ns, worst at ss_cold and 0.6 V |
| Planted fault: substrate ties left out | the same run | caught by DRC and by `make rules` |

The extracted wiring is larger than the schematic's estimates: 8 fF on fp and fn, 9.5 fF on rp and rn, 13.5 fF on rp1 and rn1 and 11 fF on the latch outputs, against 2 to 3 fF. signoff/lovaq.toml still simulates the schematic slice with those estimates in every comparator bench and in the ramp, and this stands on the open list. As a first look, the offset and ramp benches were run with the converter's configuration pointed at the extracted slice of the drawing before the last change of the input lines (3007662), in a scratch copy: the offset sigma was 2.57 to 3.16 mV at ss_cold and 3.01 to 4.00 mV at ss_hot (3.996 mV at 0.3375 V, at the limit), and the ramp at ss_cold and at ss_hot had no missing code, non-monotonic step or sparkle. The kickback and decision benches of the converter's configuration were not run on the extracted slice. Density fill is not drawn, so the kit's density rules are not run on a lone slice.

## 4. Runs outside CI

### 4.1 Crossings

`make crossings` runs each block's shortest bench at the corners where the specification's ranges cross: fast transistors at 85 C and 1.08 V with fast passives (ff_hot_low), and typical transistors with slow (tt_slow_passives) and with fast passives (tt_fast_passives). It also runs the decision bench at all 15 thresholds at ss_cold and ff_cold. The run of 2026-12-25 on the schematic (build/signoff/crossings and build/signoff/decision_taps) gave the figures below, and exited with status 1 because the kickback row fails there too.

| Bench | ff_hot_low | tt_slow_passives | tt_fast_passives |
|---|---|---|---|
| decision time, worst threshold | 0.741 ns | 0.750 ns | 0.736 ns |
| kickback, worst threshold | 195 mV | 184 mV | 184 mV |
| ladder tap error / residue | 4.99 mV / 4.4 % | 4.33 mV / 10.7 % | 4.93 mV / 4.5 % |
| clock edge / crossing skew | 53.5 ps / 4.3 ps | 52.0 ps / 0.8 ps | 50.5 ps / 1.1 ps |

Every row holds at the crossings except kickback, which is open at every corner. At the 15 thresholds the decision time is 0.42 to 0.48 ns at ff_cold and 1.12 to 1.44 ns at ss_cold. The slowest threshold at ss_cold is 0.4875 V (1.44 ns), where both input pairs conduct weakly, not one of the three thresholds that the rows name, so its margin of 0.06 ns to the limit is the smallest in the design.

### 4.2 Mismatch on the whole converter

`make ramp-mismatch` runs the full-scale ramp at ss_cold with three fixed mismatch seeds (samples 1 to 3 of signoff's seeds). In the run of 2026-12-25 on the schematic (build/signoff/ramp_mismatch, exit status 0) every sample converted with no missing code, no non-monotonic step and no sparkle. The transition levels, read from the source voltage at the first conversion of each code at the ramp's resolution of 0.1 LSB, are listed below as the error against 0.3 V + k LSB.

| Transition | Samples 1, 2, 3 (LSB) | Transition | Samples 1, 2, 3 (LSB) |
|---|---|---|---|
| 1 | 0.31, 0.31, 0.41 | 9 | -0.19, -0.19, -0.19 |
| 2 | 0.21, 0.21, 0.21 | 10 | -0.19, 0.11, 0.01 |
| 3 | 0.11, 0.31, 0.21 | 11 | 0.11, -0.09, -0.09 |
| 4 | 0.01, 0.01, 0.11 | 12 | 0.01, 0.31, 0.21 |
| 5 | -0.29, 0.11, -0.09 | 13 | 0.01, 0.21, 0.41 |
| 6 | -0.09, -0.19, -0.09 | 14 | 0.21, 0.41, 0.11 |
| 7 | -0.19, -0.19, -0.09 | 15 | 0.51, 0.51, 0.41 |
| 8 | -0.19, -0.19, -0.29 | | |

The spread between samples is at most 0.4 LSB (transitions 5 and 13). The common part, early in the middle of the range and late by up to 0.51 LSB at transition 15, is the same in all three samples. Its causes (the ramp's resolution, the decision delay at ss_cold and the ladder's tap errors are candidates) were not separated in this run. The codes between transitions are 0.7 to 1.4 LSB wide in these three samples, at the ramp's resolution of 0.1 LSB. The yield row, which judges this statistically, needs the model.

## 5. Building and testing

The project needs the tools of its machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenSTA (`sta`), GNU make, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff runs every bench at the corners of the specification and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which `make check` prints.

The test command is

    make check

It builds the encoder for d_cosim, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls it.

The main job, the whole converter on a full-scale ramp at the typical corner, runs with

    make ramp

and prints missing_codes, nonmonotonic_steps, sparkles, power_mw and the input error against each tap at the sampling edges.

## 6. Run time

The whole `signoff run` of 2026-12-25 took 2562 s (43 min) on 8 cores with `-j 8`, one ngspice thread a run. The time of each run, from the run folder's files, against the budget of the architecture's section on budgets:

| Bench | Runs | Time a run | Budget a run |
|---|---|---|---|
| decision | 4 corners by 3 thresholds | 2.7 to 3.3 min | 1.5 min |
| kickback | 4 by 3 | 1.3 to 1.6 min | 1.5 min |
| offset | 2 by 3 by 20 samples | 0.35 to 0.6 min | 0.4 min |
| adc_ramp (without the model) | 4 | 17 min (ss_hot) to 30 min (ss_cold) | 14 min |
| ladder | 4 | 0.2 min | none set |
| clock_driver | 4 | 2.4 to 3.0 min | none set |

The decision bench and the ramp are over their budgets, by about a factor of two; the ramp's time is its 163 conversions of the whole converter with the encoder in d_cosim.

.ci/run on a clean clone with an empty HOME took 2375 s (40 min) on the same machine on 2026-12-25, of which `signoff run` took 2372 s; it ended SIGNOFF OPEN, with the same failures as the run above, all on the open list, and exit status 0. That is inside the 120-minute limit and over the 30-minute aim.

## 7. Open items

Everything not met or not built yet stands in signoff/pending with its reason. The main ones are the kickback row, which the first cut of the slice misses by a wide margin, the real-number model with the yield and model-agreement rows, the encoder's own bench and OpenROAD flow, and the drawn and extracted slice.
