# Offset bisection read q before a slow decision had settled

## Failure

With five mismatch samples, one offset run at ss_cold and 0.8625 V and one at
ss_hot and 0.6 V failed with q unresolved at one bisection step (between a
quarter and three quarters of vdd when read).

## Cause

The bench read q at 0.74 of a clock period, about 1.8 ns after the CLK edge.
A step that lands within a few tenths of a millivolt of the offset makes the
latch regenerate from almost nothing, and at 1.08 V that can take longer
than the time left in the evaluation phase.

## Fix

q is now read at 1.2 clock periods, late in the following reset phase, which
the SR latch holds through. The five ss_cold samples then resolve at every
step and threshold. An unresolved step still fails the run, since it would
otherwise be counted as one side of the bracket.
