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

RESULTS

## 3. Building and testing

The project needs the tools of its machine image: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenSTA (`sta`), GNU make, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. signoff runs every bench at the corners of the specification and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which `make check` prints.

The test command is

    make check

It builds the encoder for d_cosim, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `.ci/run` installs what it needs and calls it.

The main job, the whole converter on a full-scale ramp at the typical corner, runs with

    make ramp

and prints missing_codes, nonmonotonic_steps, sparkles, power_mw and the input error against each tap at the sampling edges.

## 4. Run time

RUNTIME

## 5. Open items

Everything not met or not built yet stands in signoff/pending with its reason. The main ones are the kickback row, which the first cut of the slice misses by a wide margin, the real-number model with the yield and model-agreement rows, the encoder's own bench and OpenROAD flow, and the drawn and extracted slice.
