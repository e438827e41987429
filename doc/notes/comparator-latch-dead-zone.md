# Slow latch regeneration at 1.08 V and -40 C

## Failure

At ss_cold, with ideal clocks and a 1 mV input, the first cut took 1.28 to
1.37 ns from CLK to q, against 1.5 ns. The latch outputs fell together to
about 0.5 V and stayed there for 400 to 700 ps before they separated.

## Cause

At 1.08 V and -40 C the sum of the nMOS and pMOS thresholds is close to the
supply. Near mid-rail both cross-coupled inverters are barely on, so the
regeneration time constant was about 130 ps. The paper's extra paths made it
worse, since at this supply they pull both outputs down into that region
together and add little difference between them.

## Fix

The cross-coupled pMOS were widened from 1 um to 2 um, which raises the trip
point to where the devices conduct more, the extra-path devices were made
narrow (0.3 um), the latch input pairs were widened to 4 um, and the nMOS
second stage was doubled. With ideal clocks, ss_cold decisions then take 0.89
to 1.03 ns at the three thresholds.
