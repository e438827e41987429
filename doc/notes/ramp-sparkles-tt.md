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

The cause is not yet established. Before the edge, v(vin) minus v(tapk)
follows the source minus the ideal threshold to within 8.2 mV, so the ladder,
the 250 ohm source and the residue of the reset kick do not explain the error.
At the clk_logic edge the input has moved against the tap by -129 mV at code 1
and by +223 mV at code 15, as the slices' clock edge kicks the shared input
through the source (the converter case of design review finding R4). The
upward kick at the top of the range, where the nMOS pair alone conducts, grows
with the input as the early transitions do. At the bottom the kick is downward
while the transitions still come 9 to 17 mV early, so part of the error is an
offset of the slices that does not come from this kick.

## Fix

None yet. The slices' kick on the shared input and their offset in the
converter have to be examined with the comparator benches before the sparkle
rows can be met. The per-edge table of v(vin) minus v(tapk) that
the bench writes (vin_tap_error.csv in the run folder) shows the kick at every
tap and sample.
