# Comparator holds its last decision at 1 mV

## Failure

In the first cut of the slice, the SR latch was driven straight from the
latch outputs outp and outn. With the input alternating between +1 mV and
-1 mV every cycle at 0.6 V and tt, q rose on the first decision and never fell
again. At 100 mV it toggled every cycle.

## Cause

The NAND input that outn drives sees a gate load that depends on the state of
the SR latch, through the Miller charge of the gate against q or its stack
node. The two latch outputs were therefore loaded unequally, and the load
difference favoured the previous decision by more than the 1 mV input.

## Fix

Each latch output drives a small inverter and a second inverter of three
times its size, and only the second one drives the SR NAND. Both first
inverters are in the same state during reset and evaluation, so they load
outp and outn alike. The cost is about 40 ps of decision time. With ideal
clocks the slice then decides every alternating 0.2 mV input correctly at tt
and at all three thresholds.
