# Top transition of the ramp past full scale at ff_cold

## Failure

With the dummies removed and the clock driver at half its first size, the
ramp at ff_cold lost code 15 (CI run on a clean clone, 2026-12-25). The
transitions grew later towards the top of the range: +0.3 LSB at transition
10, +0.9 LSB at 14, and transition 15 beyond the end of the ramp. At the
sampling edge where slice 14 first read high, vin stood 34 mV above tap 14
(14 mV at tt), while the slice bench resolves 1 mV at that corner.

## Cause

Not fully found. The same slice with the clock driver at its first size
(`signoff sim signoff/lovaq.toml adc_ramp --corner ff_cold`, scratch copy)
put transitions 13 to 15 at +0.81, +0.91 and +1.01 LSB, so the driver is not
the main cause. The first cut with its dummies gave +0.41, +0.51 and
+0.61 LSB in the same run. The slices near the top of the range, where only
the nMOS pair conducts, carry a systematic offset in the converter that the
dummies had partly cancelled. It is presumably the difference between the
kick on vin, which all 15 slices share, and the kick on each tap through its
feed resistor, during the decision, but that was not measured.

## Fix

None that holds with margin. The clock driver stays at its first size, with
which transition 15 lies 1.0 LSB late at ff_cold, at the edge of full scale,
and the ramp rows pass. A real fix needs the converter's kick at the top taps
measured (vin and tap during evaluation, in the ramp) and either a quieter
nMOS path or matched kick impedances at vin and the taps.

On the extracted slice with the common-centroid pairs and the wider latch
(`signoff sim signoff/lovaq.toml adc_ramp`, 2026-12-25, commit f772c1a)
transitions 13 to 15 lie at +0.61, +0.61 and +0.71 LSB at ff_cold, and every
code is present.
