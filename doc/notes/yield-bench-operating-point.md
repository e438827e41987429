# Yield deck without an operating point

## Failure

The yield bench at ss_cold, sample 2, stopped in its second deck (seed
100005): the operating point returned NaN on every node, and the transient
ended with "Timestep too small; initial timepoint: trouble with node
xu1.clk_in" (signoff sim, 2026-12-26, commit 50801fd). The other seven decks
of the two samples at ss_cold ran.

## Cause

ngspice found no operating point for that deck of 75 slices with that
mismatch draw. Dynamic and true gmin stepping and source stepping all failed,
and the transient operating point that ngspice then tries left NaN behind.
The integrators of the bisecting sources also divided by v(vdd), which source
stepping takes through zero. Removing that division (commit 3ac9f71) was not
enough: the same deck failed in the same way.

## Fix

The slice decks of the yield and model benches start without an operating
point (`tran ... uic`), with vdd ramped from zero in 0.5 ns before the first
clock edge at 2 ns, so the slices power up as on a chip. The deck that failed
then ran, and its levels agreed with those of the first sample's decks within
their spread. The taps, which start at zero, are read as their mean over the
run's last clock period. The converter's own bisection in adc_ramp, with no
mismatch, keeps its operating point.
