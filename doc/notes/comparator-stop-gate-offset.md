# Swing-limit gate adds a systematic offset

## Failure

With the NOR gate that stops the nMOS preamplifier built as a plain
two-input NOR, the slice decided wrongly at -1 mV and 0.8625 V at tt, with
ideal clocks and sources: rp rose ahead of rn although inn was the higher
input.

## Cause

In a plain NOR, rp drives the upper device of the series pMOS stack and rn the
lower one. The two devices have different gate charge, so rp and rn carry
different loads, and the second stage turns that difference into an offset
of more than 1 mV. The NAND that stops the pMOS preamplifier has the same
asymmetry on fp1 and fn1.

## Fix

Each series stack is split into two parallel halves with the input order
swapped, so both inputs see the same load. The ±1 mV decisions are then
correct at every threshold and corner, and the systematic offset at tt and
0.6 V is 0.05 mV.
