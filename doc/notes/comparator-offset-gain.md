# Offset dominated by the stages after the preamplifier

## Failure

The first sizing (nMOS pair 10 um by 0.5 um, tail 2 um, second-stage pMOS
4 um by 0.13 um, latch devices 0.13 um long) gave an offset sigma at tt of
2.4, 3.7 and 6.2 mV at 0.3375, 0.6 and 0.8625 V (offset bench, 20 samples).
The nMOS pair alone accounts for 2.5 mV.

## Cause

At 0.8625 V the nMOS pair runs at a large overdrive, so fp and fn reach the
point where the second stage turns on with a preamplifier gain near 1.5, and
they then fall to the bottom together. Runs with mismatch on one group of
devices at a time (10 samples each) gave 3.7 mV from the second-stage pMOS
and 2.9 mV from the latch, against 2.5 mV from the input pairs.

## Fix

The nMOS pair keeps its 5 um2 but is drawn 20 um by 0.25 um, which lowers the
overdrive for the same tail current, and the tail is 1.5 um. The second-stage
pMOS are 6 um by 0.26 um, the latch input pairs 0.2 um long and the
cross-coupled nMOS 2 um by 0.26 um. A gate-voltage step on one second-stage
pMOS then moves the offset by 0.52 of what the same step on its input device
does, against 0.78 before, and the 10-sample sigma at tt is 3.7 mV at
0.8625 V and 2.5 mV at 0.6 V. The decision time at ss_cold stays near
1 ns with ideal clocks.
