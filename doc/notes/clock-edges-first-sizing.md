# Clock driver edges too slow in the first sizing

## Failure

The first sizing of the clock driver had final stages of 80 um nMOS and
170 um pMOS, with predrivers of 22 um and 27 um nMOS. Into the planned load of
2.3 pF on each phase at tt, its 10 to 90 % edges were 97 to 109 ps against the
80 ps target, and the rising edges were the slower ones.

## Cause

The edge into 2.3 pF needs an average current near 28 mA over the middle 80 %
of the swing. The 80 um nMOS and 170 um pMOS delivered about three quarters of
that, and the predriver edge of about 90 ps kept the final stage from turning
on fully during the first half of the output edge.

## Fix

The final stages were widened to 120 um nMOS and 276 um pMOS (a pMOS ratio of
2.3 evens the rising edge with the falling one), and the predrivers to 30 um
(CLK) and 44 um (CLKB) nMOS. The edges into 2.3 pF lumped are then 68 to 78 ps
at tt. The cost is power: 2.7 mW into the planned 2.3 pF, above the driver's
2.2 mW share of the budget. With the comparator slices as they stand (49 fF on
CLK and 56 fF on CLKB per slice, a third of the planned figure), the clock
driver bench measures 48 ps edges and 1.75 mW at tt.
