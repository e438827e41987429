# Ramp run slowed by the XSPICE time-step tolerance

## Failure

An eight-sample run of the whole converter at tt, on a stand-in top made of
the three leaf cells, took 3 minutes 38 seconds for 47 ns of simulated time.
The full ramp of 170 conversions (about 690 ns) would have needed close to
55 minutes, well over the 40 minutes allowed to the adc_ramp bench.

## Cause

ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole
circuit as soon as any XSPICE A device is present ("Reducing trtol to 1 for
xspice 'A' devices" in the log). The bridges and d_cosim are A devices, so
every transistor of the converter was integrated with a seven times tighter
local error than in the block benches, which have no A devices. The run made
about twice as many time points per clock cycle as with trtol 7.

## Fix

The ramp deck sets `set xtrtol=7` in its control section, which keeps the
default tolerance of 7 (the log then says "Override trtol to 7"). The
converter is then integrated exactly as the comparator, ladder and clock
benches integrate their blocks, with method=gear and reltol=1e-4 from the
sign-off header unchanged. The same eight-sample run took 1 minute 49 seconds,
with 3261 time points against 6050. The adc_bridge inputs still switch on
the clock's fast edges, where the step is short anyway.

## Full runs

The full ramp at tt then took 2319 s (38.7 minutes) with 170 conversions from
0.45 LSB below 0.3 V, too close to the 40-minute limit of the bench. The ramp
now starts 0.15 LSB below 0.3 V and ends 0.15 LSB above 0.9 V, with
163 conversions, and the run took 2040 s (34.0 minutes). A profile of a short
run showed 86 % of the time in device evaluation, with 23 % of the time points
rejected, and the KLU solver saved only 4 %, so it is not used. The run is
still well over the 14 minutes budgeted for it.
