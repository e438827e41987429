# Lovaq

Lovaq is a 4-bit, 250 MS/s flash ADC for the baseband of a wideband radio receiver, designed at transistor level on IHP SG13G2 with sg13_lv devices and one supply of 1.08 to 1.32 V. Its input range is 0.3 to 0.9 V, so one LSB is 37.5 mV and the 15 thresholds lie at 0.3 V + k LSB (0.3375 to 0.8625 V).

Each of the 15 comparator slices is a three-stage dynamic comparator whose first stage pairs an nMOS-input preamplifier with a complementary pMOS-input one, after "Design a Three-Stage Comparator and Its Modified Version With Fast Speed and Low Kickback" (section III). Both input pairs conduct at all times from constant tails biased inside the slice, and drive their integrating nodes through cascodes whose gates sit on the rails, so the input devices' channels never form or vanish and their drains hold still. The kick on each input is therefore a few mV instead of the 79 to 210 mV of a clocked tail. The latch has a second input pair driven by the pMOS path, so that either preamplifier alone can make the decision at the ends of the range. The slices' SR outputs form a thermometer code, which a SystemVerilog encoder corrects for single bubbles, converts to binary and registers.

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

The figures below come from the CI run on a clean clone of commit 6140ba3 (2026-12-26, section 6), from the benches that it had finished when this was written (the comparator benches, the ramp, the encoder and the flow), unless another run is named. The CI run on commit 95b5ded, with the same slice, ladder and clock driver, gave the same figures for those benches. Every comparator bench, the start-up bench, the ramp, the model bench and the yield bench simulate the slice extracted from its layout by Magic (capacitance only), since signoff/lovaq.toml gives the comparator cell its layout. The worst value over the corners and thresholds that a row names is given, with where it falls. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C). The datasheet (doc/datasheet.rst) gives every row with its run, and the plots.

The rows of the specification are listed in the following table.

| Row | Limit | Worst value | Where | Source | Status |
|---|---|---|---|---|---|
| decision_time | at most 1.5 ns | 1.182 ns | ss_hot, 0.3375 V | extracted | met |
| decision_time (signoff/slice.toml) | at most 1.5 ns | 1.182 ns | ss_hot, 0.3375 V | extracted | met |
| decision_time_stretch | at most 0.8 ns, tt | 0.938 ns | tt, 0.3375 V | extracted | missed (stretch) |
| offset_sigma (20 samples) | at most 4 mV | 3.40 mV | ss_hot, 0.8625 V | extracted | met |
| kickback | at most 20 mV | 10.61 mV | ss_hot, 0.8625 V | extracted | met |
| kickback_stretch | at most 10 mV, tt | 3.84 mV | tt, 0.8625 V | extracted | met (stretch) |
| ramp_missing_codes_tt, ramp_missing_codes | 0 | 0 | every corner | extracted | met |
| ramp_nonmonotonic_tt, ramp_nonmonotonic | 0 | 0 | every corner | extracted | met |
| ramp_sparkles_tt, ramp_sparkles | 0 | 0 | every corner | extracted | met |
| power (tt) | at most 5 mW | 4.014 mW | tt | extracted, with the routed encoder | met |
| model_levels | at most 0.2 LSB | 0.1 LSB | every corner | model against the extracted ramp | met |
| yield (2 samples) | at least 95 % | not measured | ss_cold, ss_hot | model, from the extracted slice | not measured yet (below) |
| encoder_bench | 0 | 0 | | model and RTL in Icarus | met |
| encoder_reset | 0 | 0 | | RTL in Icarus | met |
| flow_route_violations | 0 | 0 | | routed encoder | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1.415 ns, 0.350 ns | slow library | routed encoder | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.081 ns, 0.184 ns | fast library | routed encoder | met |

The yield row, model_dnl and the start-up at ss_cold gave no value in the CI run on commit 95b5ded, because the slice decks of the yield and model benches started deciding before each slice's bias had settled, and the start-up deck's DC sweep did not converge at -40 C (note on the slice decks at ss_cold). The fix is in commit 6140ba3, on which `signoff sim` gave model_dnl 0.04 LSB and a start-up time of 72 ns at ss_cold on the extracted slice. The CI run on 6140ba3 had not finished its yield, model and start-up benches when this was written, so the yield of the present slice is not measured yet and model_dnl stands at one corner. The start-up row's figure at the other corners is that of the run on 95b5ded (48 to 72 ns from the zero-current state, 4 ns after the ramp).

The kick on the worse input is 1.75 to 10.61 mV over the twelve points and the differential kick 0.55 to 2.18 mV, against 79 to 210 mV on each input for the first cut. The decision time is 0.65 to 1.18 ns over the twelve points, and the offset sigma 1.91 to 3.40 mV over the six (each a decision from the settled operating point; datasheet, section 5.1). The schematic, with the estimated wire loads with which the slice was sized, gave a kick of 0.31 to 6.35 mV, a decision time of at most 1.089 ns over all 15 thresholds at ss_cold and ss_hot and an offset sigma of 1.78 to 3.24 mV (`signoff sim --schematic` runs of 2026-12-26 on commit 3ed7fdf). The extracted offset at ss_hot and 0.8625 V stands about one standard error of a 20-sample sigma below the limit, and the 100-sample run that would confirm it has not been made (section 4.2).

The transition levels of the ramp, as the error against 0.3 V + k LSB at the ramp's resolution of 0.1 LSB, are listed in the following table, beside those of the first cut (`signoff sim` runs of 2026-12-26 on commit 50801fd).

| Corner | Slice | Transitions 1 to 5 (LSB) | 6 to 10 (LSB) | 11 to 15 (LSB) |
|---|---|---|---|---|
| tt | always-conducting | 0.11, 0.11, 0.11, 0.11, 0.11 | 0.01, 0.01, 0.01, 0.01, 0.01 | 0.01, -0.09, -0.09, -0.09, -0.09 |
| tt | first cut | 0.21, 0.11, 0.01, 0.01, -0.09 | 0.01, 0.01, 0.11, 0.11, 0.21 | 0.21, 0.11, 0.21, 0.31, 0.31 |
| ss_cold | always-conducting | 0.11, 0.01, 0.01, 0.01, 0.01 | 0.01, 0.01, 0.01, -0.09, -0.09 | -0.09, -0.09, -0.09, -0.09, -0.19 |
| ss_cold | first cut | 0.51, 0.41, 0.21, 0.11, -0.09 | -0.09, -0.09, -0.09, -0.09, -0.09 | 0.01, 0.11, 0.21, 0.31, 0.41 |
| ss_hot | always-conducting | 0.11, 0.11, 0.11, 0.01, 0.01 | 0.01, 0.01, 0.01, 0.01, 0.01 | -0.09, -0.09, -0.09, -0.09, -0.09 |
| ss_hot | first cut | 0.31, 0.21, 0.11, 0.01, 0.01 | 0.01, 0.01, -0.09, 0.01, 0.01 | 0.01, 0.11, 0.11, 0.21, 0.31 |
| ff_cold | always-conducting | 0.11, 0.11, 0.11, 0.11, 0.11 | 0.01, 0.01, 0.01, 0.01, 0.01 | 0.01, -0.09, -0.09, -0.09, -0.09 |
| ff_cold | first cut | 0.11, 0.01, -0.09, -0.09, -0.19 | -0.19, -0.09, 0.01, 0.11, 0.21 | 0.31, 0.51, 0.61, 0.61, 0.71 |

The first cut's top transition lay 0.71 LSB late at ff_cold, from the kick that 15 slices put on the shared input, and the bisected threshold of its slice 15 lay 15.8 mV above its tap at tt. With the new slice every transition lies within -0.19 to 0.11 LSB of its ideal level at every corner.

power is the analog supply's average over the ramp (3.770 mW at tt) plus the encoder's power from its routed netlist with extracted parasitics (0.244 mW: the stock OpenROAD flow on sg13g2_stdcell, OpenSTA at the typical library, 1.2 V, 250 MHz and an input activity of 0.5). The clock driver draws 1.66 mW of it (clock_driver bench). The flow runs at the typical corner alone, so at the other corners adc_ramp prints the analog supply's average as power_analog_mw and no power_mw: 2.729 mW (ss_cold), 2.901 mW (ss_hot) and 4.828 mW (ff_cold at 1.32 V). The row is judged at typical only.

The project's own rows are listed in the following table.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| decision_time_taps_ss_cold | at most 1.5 ns | 1.199 ns | ss_cold, 0.525 V |
| offset_systematic | -0.5 to 0.5 mV | 0.4 mV | ss_hot, 0.3375 V |
| startup_settle | at most 1000 ns | 72 ns | ss_hot and ss_cold, from the zero-current state |
| ladder_tap_error | at most 5 mV | 4.853 mV | ff_cold |
| ladder_tau (tt) | at most 1.0 ns | 0.887 ns | tt |
| ladder_residue | at most 15 % | 12.1 % | ss_cold |
| clock_edge | at most 80 ps | 76.2 ps | ss_hot |
| clock_crossing_skew | at most 15 ps | 12.3 ps | ss_cold |
| clock_slice_skew | at most 10 ps | 0.21 ps | ff_cold |
| clock_power (tt) | at most 2.2 mW | 1.66 mW | tt |
| model_dnl | at most 0.5 LSB | 0.04 LSB | ss_cold, the one corner run with the fix (below) |

The start-up bench copies the terminal voltages of each tail onto a replica of the same size in the bench, so that the replica carries the tail's current, and it times the tails to within 5 % of their settled currents after a 1 us supply ramp with the clock running and from the zero-current state at full vdd, set by initial conditions. It fails unless a DC sweep of vdd from 0 V ends at the same currents. The clock driver was not resized for the new slice, since it meets its rows with the extracted slices' load, but its edge at ss_hot (76.2 ps against 80 ps) has little margin left.

### 2.1 Model and yield

The real-number model (model/lovaq_adc_model.sv) compares its input with 15 levels at each rising clock edge and drives the thermometer one decision delay later into the RTL encoder. Each level is a tap voltage plus a systematic offset plus, with mismatch on, a normal draw with that threshold's sigma. The parameters come from a file that each bench writes from its own block runs at the corner of the run. No bench reads another's results.

In adc_ramp the 15 thresholds are bisected in the converter itself, one after another, on the shared input through the 250 ohm source, in three decks of five beside the ramp's four overlapping segments (five decisions each, to 1.25 mV). The taps are the ladder's operating point. The model then converts the inputs that the transistor ramp sampled, and level_error_lsb is the largest difference between the two sets of transition levels. Both are located at the ramp's 0.1 LSB, so a figure of 0.1 LSB means that the levels fall within one ramp step of each other. Slices bisected on sources of their own, as first planned, missed the row by 0.34 LSB at tt, because they miss the kick that the other 14 slices put on the shared input (note on the model levels).

The yield bench bisects 300 slices in lockstep, 20 rows of 15 on sources of their own through 3.75 kohm, each row with its own ladder and clock driver, in four decks of five rows, all four at once. The decks start from a supply ramp without an operating point, since one mismatch draw at ss_cold gave none (note on the yield deck), and hold the clock in reset for 200 ns while each slice's bias starts, which takes about 60 ns at ss_cold. Each deck takes a fixed seed derived from the sample's, since decks alike with one seed would draw alike. The sigma and mean of each threshold's 20 levels go to the model, which draws 1000 instances with the sample's seed and counts those with every |DNL| at or below 0.5 LSB (on the ideal 37.5 mV LSB, from a sweep of 0.01 LSB a sample) and no missing code. The model bench (the project's row model_dnl) bisects one row of slices the same way with mismatch off and gives the model's worst DNL, which the ladder fault moves.

With the ladder fault, segment 8 at twice its length, the model's DNL with mismatch off rises from 0.02 to 0.08 LSB to 0.55 LSB at every corner (`signoff sim signoff/lovaq.toml model` on a patched copy of commit 50801fd).

## 3. Slice layout

layout/lovaq_comparator.py draws the slice with the kit's SG13_dev PCells through klayout.db (`make gds`, into build/gds), from a placement table and explicit routes, with its drawing primitives in layout/primitives.py. The slice is 36.0 um wide and 69.5 um tall, so 15 slices abut in a row of 540 um, with vdd and vss on Metal1 and CLK, CLKB and inp on Metal2 running through. The pMOS preamplifier lies below the input lines and the nMOS preamplifier above them as its mirror image, each pair with its cascodes directly above its array on the drain lines. The second stages, the latch, the early-reset logic and the SR latch sit above, beside the stage that each drives. Every net outside the input arrays and the bias is drawn as a mirror image about the slice's centre line, clock and early-reset lines included. The bias circuit is one instance, and its columns across the signal area are drawn in mirrored pairs. Every port is labelled on metal in the top cell. doc/lovaq_comparator_layout.png, written by layout/plot_layout.py, shows it.

![Slice layout](doc/lovaq_comparator_layout.png)

The nMOS pair is drawn common-centroid as A B B A (two fingers a device) and the pMOS pair as A A B B B B A A (four fingers a device), each between shorted dummies on its rail. The cascodes are drawn as mirrored devices above each array rather than over each drain strip, since their finger counts (three and one) do not split over the strips.

The checks of the drawn slice are listed in the following table. The layout runs are from the drawing on commit d5b2372, which the converter uses unchanged, and the signoff results are from the CI run of section 6.

| Check | Command | Result |
|---|---|---|
| Kit DRC (main deck), in signoff | `signoff run signoff/slice.toml` | 0 errors |
| Kit DRC, maximal deck, on the slice and on a row of 15 slices | the kit's run_drc.py, `--mp=1 --no_density` | 0 violations |
| LVS (Magic and netgen), in signoff | `signoff run signoff/slice.toml` | match |
| Kit KLayout LVS | `python3 layout/lvs_netlist.py` | netlists match |
| Own LU.b and wide-metal spacing check | `make rules` | clean |
| Planted fault: substrate ties left out | `signoff run signoff/slice.toml` | caught by DRC and by `make rules` |

The extracted wiring capacitance of the slice's internal signal nets (`signoff extract signoff/slice.toml lovaq_comparator`, capacitance only) is listed in the following table. Eight pairs and lines of signal nets carry more than the 5 fF aimed at (fp and fn, fps and fns, rp1 and rn1, rp1s and rn1s, outn and outp, bn and bp, ndone, done), and so do the common-mode nodes tn, tp and xf. The worst are the early-reset lines, whose logic lies far from the precharge devices that they drive. They stand in signoff/pending. The decision row is met with them.

| Nets | Wiring (fF) | Nets | Wiring (fF) |
|---|---|---|---|
| fp, fn | 5.44, 5.44 | rp, rn | 3.83, 3.83 |
| fps, fns | 8.39, 8.41 | sp, sn | 1.49, 1.49 |
| dp, dn | 4.59, 4.10 | fp1, fn1 | 2.73, 2.73 |
| rp1, rn1 | 5.85, 5.91 | sp1, sn1 | 0.42, 0.42 |
| rp1s, rn1s | 9.09, 9.16 | outn, outp | 9.98, 9.98 |
| ep, en | 4.46, 4.52 | xn, xp | 2.52, 2.52 |
| bn, bp | 9.03, 9.20 | ea, eb | 0.32, 0.32 |
| ndone | 17.70 | nor1, nor2 | 0.63, 0.63 |
| done | 10.93 | tn, tp, xf (common mode) | 5.95, 11.10, 5.40 |

The ports carry 7.7 fF (q, qb), 25.2 fF (clk), 19.1 fF (clkb), 9.8 fF (inp) and 5.8 fF (inn). One extracted slice draws 65.0 fC from CLK and 50.5 fC from CLKB on each edge at tt, which sets the lumped load of the 14 idle slices in the comparator benches (benches/slice_loads.spice). Density fill is not drawn, so the kit's density rules are not run on a lone slice.

## 4. Runs outside CI

### 4.1 Crossings

`make crossings` runs each block's shortest bench at the corners where the specification's ranges cross: fast transistors at 85 C and 1.08 V with fast passives (ff_hot_low), and typical transistors with slow (tt_slow_passives) and with fast passives (tt_fast_passives). It also runs the decision bench at all 15 thresholds at ss_cold and ff_cold. The run of 2026-12-26 on the circuit of commit 5adfd5a (the same slice, ladder and clock driver as commit 95b5ded), on the extracted slice, took 7.4 minutes on 8 cores, exited with status 0 and gave the figures below.

| Bench | ff_hot_low | tt_slow_passives | tt_fast_passives |
|---|---|---|---|
| decision time, worst of 15 thresholds | 0.831 ns | 1.071 ns | 0.798 ns |
| kickback, worst threshold | 18.19 mV (0.8625 V) | 3.29 mV | 5.97 mV |
| ladder tap error / residue | 4.99 mV / 5.9 % | 4.33 mV / 11.8 % | 4.93 mV / 6.0 % |
| clock edge / crossing skew | 54.5 ps / 9.0 ps | 52.5 ps / 8.2 ps | 51.8 ps / 8.2 ps |

Every row holds at the crossings. The kick at ff_hot_low and 0.8625 V is 18.19 mV, within the 20 mV limit but with less margin than at any corner of the row, because the fast, hot nMOS pair at 1.08 V sits closest to its clamp there. At the 15 thresholds the decision time at ss_cold is listed in the following table, and at ff_cold it is 0.645 to 0.749 ns.

| Threshold (V) | 0.3375 | 0.375 | 0.4125 | 0.45 | 0.4875 | 0.525 | 0.5625 | 0.6 |
|---|---|---|---|---|---|---|---|---|
| Decision (ns) | 1.151 | 1.166 | 1.166 | 1.170 | 1.196 | 1.199 | 1.177 | 1.156 |

From 0.6375 to 0.8625 V it is 1.084 to 1.139 ns. The first cut took 1.52 to 1.80 ns between 0.4125 and 0.5625 V. The project's row decision_time_taps_ss_cold now holds all 15 thresholds at ss_cold in CI.

### 4.2 Mismatch on the whole converter and 100 offset samples

`make ramp-mismatch` (the full-scale ramp at ss_cold with three fixed mismatch draws) and `make offset-100` (the offset bench with 100 draws at both slow corners and the three thresholds) have not been run on the present slice. The last ramp-mismatch run, on the first cut (commit f772c1a), converted every sample without a missing code, non-monotonic step or sparkle. The offset row's 20 fixed draws are the only mismatch figure of the present slice so far.

## 5. Building and testing

The project needs the tools of its machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, GNU make, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff runs every bench at the corners of the specification and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which `make check` prints.

The test command is

    make check

It installs the Python packages of requirements.txt (`make deps`), builds the encoder for d_cosim and the slice's GDS, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `.ci/run` checks the machine's tools and calls it.

The main job, the whole converter on a full-scale ramp at the typical corner, runs with

    make ramp

and prints missing_codes, nonmonotonic_steps, sparkles, power_mw, the input error against each tap at the sampling edges, and level_error_lsb, the distance between the model's transition levels and the transistors'. It ends with status 0 when the converter works. The rows are judged by `signoff run` alone.

## 6. Run time

.ci/run on a clean clone of commit 95b5ded ran for 52 minutes on 8 cores with an empty HOME, one ngspice thread a run, and ended with exit status 2: signoff/lovaq.toml SIGNOFF FAIL, for the three rows without a value of section 2, and signoff/slice.toml SIGNOFF PASS. The run on commit 6140ba3, which mends them, had run for 55 minutes when this was written and was in its yield, model and start-up benches. Both are over the specification's 30-minute aim. The time of each finished run of the run on 6140ba3, read from the first and last files of its run folder, is listed in the following table with the budget of the architecture's section on budgets.

| Bench | Runs | Time a run, CI run on 6140ba3 | Budget a run |
|---|---|---|---|
| decision | 24 (12, and 12 more thresholds at ss_cold) | 0.26 to 1.02 min | 1.5 min |
| kickback | 12 | 0.09 to 0.13 min | 1.5 min |
| offset | 132 (120 samples, 12 with mismatch off) | 0.04 to 1.68 min | 0.4 min |
| adc_ramp, four segments and three threshold decks | 4 | 49.8 to 52.3 min | 14 min |
| encoder | 1 | under 0.1 min | 10 min with the flow |
| flow | 1 | 2.9 min | 10 min with the encoder |
| yield, model, startup, ladder, clock_driver, the faults and signoff/slice.toml | | not finished when this was written | |

signoff runs eight benches at once, and adc_ramp and the yield bench each run up to four ngspice processes, so for much of the run about 32 processes shared the 8 cores and each run took several times its time on an idle core. The times above are therefore wall times under that load, not core minutes. Measured alone at tt before the new slice, adc_ramp takes about 32 core minutes (its longest single ngspice run about 6 minutes at ss_cold), a yield sample about 24, the offset bench 0.44 a sample and the clock driver bench 2.8, and the whole run about 310 core minutes against the specification's aim of about 240. The new slice's ramp at tt on the schematic took 30 core minutes (9.2 minutes on 4 cores, commit 762b8d4). The slice decks of the yield and model benches now spend their first 200 ns with the clock in reset while the bias starts, and the start-up bench adds eight runs of 1.1 to 2.1 us of the slice with its clock driver.

## 7. Open items

Everything not met or not built yet stands in signoff/pending with its reason. The one item there is the drawn slice's wiring: eleven internal nets carry more than the 5 fF aimed at (section 3). Outside the list, the runs of section 4.2 have not been made on the present slice, the layout script is about 1030 lines against the 800 aimed at, and the cascodes are drawn above each array rather than over each drain strip.
