# Sparkles on the first whole-converter ramp at tt

## Failure

The first runs of the adc_ramp bench at tt, with the first cut of the
converter, gave no missing code and no non-monotonic step, but 10 and then
11 sparkles (codes two above the ideal code of their input) between 0.75 and
0.83 V. Every transition comes early, as listed in the following table for the
second run (163 conversions, source voltage at the first sample of each code).

| Code | Source at transition | Against threshold | v(vin) minus v(tapk), 0.4 ns before the edge | v(vin) minus v(tapk) at the clk_logic edge |
|---|---|---|---|---|
| 1 | 328.4 mV | -9.1 mV | -17.2 mV | -146.7 mV |
| 4 | 433.4 mV | -16.6 mV | -21.0 mV | -78.9 mV |
| 8 | 583.4 mV | -16.6 mV | -16.6 mV | 39.2 mV |
| 12 | 718.4 mV | -31.6 mV | -27.8 mV | 126.9 mV |
| 15 | 800.9 mV | -61.6 mV | -56.5 mV | 166.2 mV |

## Cause

Before the edge, v(vin) minus v(tapk) follows the source minus the ideal
threshold to within 8.2 mV, so the ladder, the 250 ohm source and the residue
of the reset kick do not explain the error. At the clk_logic edge the input
has moved against the tap by -129 mV at code 1 and by +223 mV at code 15, as
the slices' clock edge kicks the shared input through the source while each
tap takes a single kick on its cap_cmim. This is the converter case of design
review finding R4, many times larger than planned because each slice kicks
its inputs by 70 to 360 mV in the 4 kohm bench instead of 20 mV.

## Fix

The slices kick both of their inputs at the clock edge, and a kick that is
common to inp and inn does not move the decision. On vin, 15 slices kick
through the shared 250 ohm source, which is about 3.75 kohm for each slice.
Each tap, in contrast, held its slice's kick on 0.35 pF, so the kick reached
inp and not inn. A rppd of 3.75 kohm (0.5 um by 6.94 um) now feeds each
slice's inn from its tap in the analog top, which gives inn the same source
impedance as inp and turns most of the kick into common mode.

In a scratch run of the top three codes (source from 0.79 to 0.8725 V, tt),
the differential swing at slice 15 around the edge fell from -95 to +223 mV
to -62 to -17 mV, and the transitions of codes 13 and 14 moved from 5 and
33 mV early to 8 and 12 mV late. The whole ramp at tt (signoff sim
signoff/lovaq.toml adc_ramp --corner tt) then gave no missing code, no
non-monotonic step and no sparkle. Its transitions, read from the source at
the first conversion of each code, lie between 5.4 mV early (code 4) and
17.1 mV late (code 15), at the ramp's resolution of 3.75 mV.

The feed resistors leave the kickback row itself unmet, since that bench
drives the slice through 4 kohm on both inputs.
