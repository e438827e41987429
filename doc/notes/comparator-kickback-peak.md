# Kickback peak of the comparator slice

## Failure

The kickback bench (4 kohm sources, 10 mV differential, clock driver into
the lumped clock pins of 14 idle slices) measures a peak input disturbance
far above the 20 mV limit. The first cut, with charge dummies of two thirds
of each input device's area on CLK (nMOS pair) and CLKB (pMOS pair), gave
these figures on the schematic in the signoff run of 2026-12-25.

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 86 mV | 145 mV | 318 mV |
| ss_cold | 72 mV | 145 mV | 264 mV |
| ss_hot | 61 mV | 148 mV | 271 mV |
| ff_cold | 134 mV | 144 mV | 362 mV |

The kick is almost all common mode. The peak of the differential kick over
the same window is 4.0 to 8.6 mV. The row judges each input on its own, as
the specification defines it.

## Cause

Three paths carry the kick. The nMOS common source steps by about 0.4 V when
the clocked tail switches, and reaches the inputs through Cgs. The drains fall
by 0.85 V and the pair enters triode before the stop gate acts, so the channel
charge comes back at reset through Cgd. The dummies, with source and drain on
a clock phase, add the clock edge itself: they cancel the charge but not its
timing, and raised the peak from 183 to 318 mV at 0.8625 V and tt.

## Dummies removed

The dummies were removed (no device has a source or drain on a clock phase
beside an input). The slice is otherwise the first cut. Measured with
`signoff sim signoff/lovaq.toml kickback --corner C --at vcm=V` on the
schematic, 2026-12-25, with the clock driver at half its first size (it was
put back to its first size afterwards, see the note on the top transition):

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 140 mV | 55 mV | 184 mV |
| ss_cold | 111 mV | 77 mV | 159 mV |
| ss_hot | 87 mV | 53 mV | 153 mV |
| ff_cold | 203 mV | 87 mV | 156 mV |

The differential kick stays between 4.8 and 9.9 mV. Removing the dummies
lowers the peak at 0.8625 V and the worst figure (from 362 to 203 mV), and
raises it at 0.3375 V at every corner, where the pMOS dummies had partly
cancelled the pMOS pair's charge.

The decision time is at most 1.26 ns (ss_cold, 0.6 V) in the same runs. This
is the slice that is
built out, because every new input stage below that met the kickback limit
missed the offset or decision-time limit, which the first cut meets.

## New input stages tried

Each attempt was a copy of the slice in its own run folder, simulated with the
project's kickback, decision and offset benches (schematic, 2026-12-25). The
offset is the sigma of 20 fixed-seed samples at ss_cold. "Kick" is the worst
input at the named corner and threshold.

1. Constant tails with diode clamps on the drains (no steering). Kick 4 to
   10 mV at every corner and threshold. Decision 1.15 to 1.26 ns at tt, and no
   decision within the bench window at ss_cold and ss_hot. The clamped drains
   turn the second stage into a current mirror with little differential, and
   the latch regenerates slowly at 1.08 V.
2. Small drain swing (ratioed second stage gated by the drains, limited tail,
   bleed). A netlist was drafted. It was not measured, because its ratioed
   second stage draws static current through evaluation and attempt 3 was
   already further along.
3. Steered current: constant tails, steering devices (gate CLK or CLKB) that
   pass each drain current into FP/FN or RP1/RN1 in evaluation, and dumps to a
   rail in reset. Without clamps the steering nodes follow FP to 0.15 V and
   the kick is 61/78/163 mV at tt. With floor clamps on FP/FN and ceiling
   clamps on RP1/RN1 it falls to 6.6/5.5/20.1 mV, with decision 1.09 to
   1.35 ns at tt.
4. Attempt 3 with gate capacitance (pMOS 2u/2u) on the steering nodes: kick
   7.0/2.6/5.2 mV at tt. Further sizing (second stage 4u/0.13u, clamps 3u,
   tails 36u/2u, dumps at half the steering width, 4u/2u gate capacitance on
   both pairs' steering nodes) gave a worst kick of 10.2 mV at tt, 15.6 mV at
   ss_cold, 11.4 mV at ss_hot and 5.7 mV at ff_cold (all at 0.8625 V), and a
   worst decision time of 1.29 ns (ss_hot). The offset then failed: 6.1, 10.0
   and (8 of 20 samples outside the search bracket) mV at ss_cold, 7.7 and
   12.8 mV at ss_hot. Samples with mismatch in one group of devices at a time
   (ss_cold, 0.6 V) gave 3.0 mV from the input pairs, 5.2 mV from the clamps,
   3.3 mV from the second stages and 0.8 mV from the latch and SR latch. Once
   FP and FN sit on their clamps, the first stage's gain is near 1, so every
   later device is referred to the input almost unscaled. An independent
   review of this stage found the nMOS pair in triode at ss_cold and 0.8625 V
   (the 1u dumps need 0.81 V of gate drive at 46 uA a side), with offset
   sensitivities of 1.67 and 2.21 mV per mV of threshold for the steering
   devices and clamps.
5. Attempt 4 with the clamps replaced by triode-biased loads (pMOS 1u, gate on
   vss). The floor then moves with the tail current: kick 21 to 43 mV at
   ss_cold and 0.8625 V, and no decision at 0.3375 V.
6. Attempt 4 with the clamps replaced by a stop: a NAND of FP and FN (and a
   NOR of RP1 and RN1) turns the steering off and the dumps on once one side
   has fallen, so FP and FN hold their difference instead of settling on a
   clamp. With the sizes of attempt 4 the offset was 9.3 mV at 0.6 V, and the
   kick 22.4 mV at ss_cold and 0.8625 V. With the tails at a third, steering
   4u/0.26u and dumps 2u/0.26u, the kick was at most 10.8 mV at ss_cold and
   the offset 3.6/4.5/4.7 mV, but the decision took 2.2 ns at ss_cold. With
   full tails and longer steering, dumps and second stages the offset was
   3.9/4.5 mV (0.6/0.8625 V) and the decision 1.37 to 1.94 ns at ss_cold.

At 1.08 V the steering node must sit a device's gate drive below vdd, and at
0.8625 V the nMOS pair needs that node at least a saturation voltage above its
common source. FP can then swing only about 0.5 V before the steering device
leaves saturation, which caps the first stage's gain at the moment the second
stage responds. Meeting the offset limit with that gain needs large second
stages, steering devices and clamps, and those slow the decision beyond
1.5 ns at the slow corners unless the tail current rises well past the power
budget.

## Extracted slice

With the converter's benches on the extracted slice (common-centroid pairs,
wider latch, idle-slice clock load re-measured on the extracted slice,
`signoff sim signoff/lovaq.toml kickback`, 2026-12-25, commit 78f3fec) the
peak is as listed below. The differential kick is 4.1 to 9.3 mV.

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 127 mV | 79 mV | 210 mV |
| ss_cold | 89 mV | 96 mV | 172 mV |
| ss_hot | 82 mV | 81 mV | 166 mV |
| ff_cold | 188 mV | 83 mV | 190 mV |

## Status of the first cut

The first cut's stage was not fixed. A stage that meets all three comparator
rows at 1.08 V needed either a gain stage ahead of the clamps or the first
cut's full-swing integration with another way to keep the pair out of
triode, and either changed the architecture again.

## Always-conducting stage

The slice was then redesigned with input pairs that conduct at all times
("Lovaq architecture", section 3). Each pair runs from a constant tail copied
from a threshold-voltage reference inside the slice, so its common source
never steps and its channels never form or vanish. Cascodes with their gates
on the rails (nMOS on vdd, pMOS on vss) hold the input devices' drains still
while FP, FN, RP1 and RN1 integrate, and clamps gated by the level-shifted
nodes stop each integrating node before its cascode leaves saturation. What
still reaches an input is the residual movement of its device's drain
through Cgd and the edges of the precharge devices. The note on the
always-conducting stage gives its design and the attempts that sized it.

With the converter's benches on the extracted slice (CI run on a clean clone
of commit 95b5ded, 2026-12-26) the kick on the worse input is as listed
below. The differential kick is 0.55 to 2.18 mV.

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 2.00 mV | 2.47 mV | 3.84 mV |
| ss_cold | 1.81 mV | 1.90 mV | 4.06 mV |
| ss_hot | 2.75 mV | 2.93 mV | 10.61 mV |
| ff_cold | 1.75 mV | 2.32 mV | 2.29 mV |

The kickback row is met at every corner and threshold, worst at ss_hot and
0.8625 V, and the stretch row is met at tt with 3.84 mV. The row no longer
stands on the open list. At fast transistors, 85 C and 1.08 V (`make crossings`,
2026-12-26, commit 5adfd5a, extracted slice) the kick reaches 18.19 mV at
0.8625 V, inside the limit with little margin. The planted fault of the
kickback row, the nMOS cascodes' gates wired to CLK, raised the kick to 39.96
to 137.6 mV in the same CI run, and the row caught it.
