# Model levels from slices on their own sources

## Failure

The first calibration of the model bisected each slice's threshold with the
slice on its own source, through 3.75 kohm (15 times the converter's 250 ohm)
on inp and through its tap's feed resistor on inn, all 15 slices at once around
one ladder and clock driver. At tt its levels ran smoothly from +0.10 LSB at
threshold 1 to -0.03 LSB at threshold 15, while the transistor ramp of the
CI run on commit 2e5ea67 put transitions 14 and 15 at +0.31 LSB. The model
would have missed the 0.2 LSB row by 0.34 LSB at threshold 15 (signoff sim of
the bisection at tt, 2026-12-26).

## Cause

In the converter, vin is shared. When it stands near threshold k, the other 14
slices are far from balance, and their kick reaches slice k through the 250 ohm
source. Near the top of the range 14 slices kick vin while each tap carries one
kick through its feed resistor, which is the systematic shift that the ramp
shows at the top transitions. A slice on its own source at its own threshold
sees none of this.

## Fix

The thresholds are bisected in the converter itself (the analog top as the
ramp uses it, with the 250 ohm source), one threshold after another. Each
threshold takes one settling cycle and five decisions, which leave 1.25 mV of
uncertainty. At tt the levels then lie within 0.074 LSB of the ramp's
transitions of the CI run on commit 2e5ea67. A first form with 15 whole
converters in one deck, converter k bisecting threshold k, agreed as well
(within 0.044 LSB) but took 24 min at tt against 10 min for the sequence,
because ngspice steps every converter at the union of their switching times.

The yield bench keeps the slices on their own sources. It needs the spread of
each threshold over many draws, and 300 slices in one deck cost far less that
way. Its levels carry the per-slice shift above, up to about 0.1 LSB in the
difference of two neighbouring levels, which moves the DNL that the yield
counts by as much.
