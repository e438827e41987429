# Yield deck without an operating point

## Failure

The yield bench at ss_cold, sample 2, stopped in its second deck (seed
100005): the operating point returned NaN on every node, and the transient
ended with "Timestep too small; initial timepoint: trouble with node
xu1.clk_in" (signoff sim, 2026-12-26, commit 50801fd). The other seven decks
of the two samples at ss_cold ran.

## Cause

The integrator of each bisecting source read the slice's output as
tanh(40 (v(q) / v(vdd) - 0.5)). When Newton's method fails on the operating
point, ngspice falls back to source stepping, which ramps every source from
zero, so v(vdd) passes through zero and the division turns the whole matrix
into NaN. Most mismatch draws converge directly and never reach that step.

## Fix

The output is compared with vdd/2 as tanh(50 (v(q) - 0.5 v(vdd))), which has
no division, in the yield decks and in the converter's own bisection alike.
