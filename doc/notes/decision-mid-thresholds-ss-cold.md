# Decision time between the lower thresholds at ss_cold

## Failure

On the extracted slice, the decision bench at all 15 thresholds (`make
crossings`, 2026-12-25, commit 78f3fec) gave these times at ss_cold against
the 1.5 ns limit.

| Threshold (V) | 0.3375 | 0.375 | 0.4125 | 0.45 | 0.4875 | 0.525 | 0.5625 | 0.6 |
|---|---|---|---|---|---|---|---|---|
| Decision (ns) | 1.346 | 1.423 | 1.522 | 1.637 | 1.799 | 1.671 | 1.560 | 1.484 |

Above 0.6 V every threshold decides in 1.37 to 1.43 ns. The three thresholds
that the row names are met, and five between them are not. At ff_cold every
threshold decides in 0.47 to 0.56 ns. With the pMOS path's latch inputs at
their former 4 um (commit a5d4f67, earlier clock load), 0.45, 0.4875 and 0.525 V gave 1.58, 1.72
and 1.65 ns, so the wider latch inputs cost about 0.08 ns there but do not
cause the miss.

## Cause

At 1.08 V and -40 C the nMOS and pMOS thresholds add up to about the supply,
and near 0.49 V neither input pair has more than a few tens of millivolts of
gate drive. The extracted waveforms at 0.4875 V (the bench's deck of commit
f772c1a, with the earlier idle-slice clock load, run again with the slice's
internal nodes saved) show the sequence below, in time from the CLK edge.

| Event | Time (ns) |
|---|---|
| fp and fn 0.35 V below vdd | 0.47 |
| latch outputs start to fall, together | 0.9 |
| rp1 and rn1 at mid-rail | 0.97 |
| rp and rn at mid-rail | 1.15 |
| latch outputs separate | 1.2 |
| one latch output at vss | 1.5 |
| q rises | 1.64 |
| qb falls | 1.80 |

Both preamplifiers take about 0.9 ns to bring their second stages and the
latch inputs to threshold. From the latch outputs' crossing of mid-rail to
the fall of qb the latch, buffers and SR latch take 0.68 ns, against
0.59 ns at 0.6 V. The earlier crossings run on the schematic with the
estimated wire loads already had its slowest threshold at 0.4875 V
(1.44 ns). The extracted parasitics add about 0.3 ns at every threshold and
more where the preamplifiers are weakest, which takes five thresholds past
the limit.

The same deck on the schematic (no wire loads) decides in 1.43 ns at
0.4875 V. Its latch outputs cross mid-rail at 0.90 ns and qb falls at
1.43 ns, so the extraction adds about 0.23 ns ahead of the latch and
0.15 ns from the latch to qb, mostly on the latch outputs (11 fF of wiring
each) and on rp1, rn1, fp and fn (9 to 14 fF each).

## Attempts

All on the schematic at ss_cold (decision bench, 2026-12-25, sizes of
commit f772c1a and its idle-slice clock load otherwise), at 0.4875 and
0.6 V:

1. pMOS input pair 12 um wide instead of 8 um: 1.375 and 1.186 ns, against
   1.433 and 1.198 ns. It gains 0.06 ns where 0.3 ns are missing, and adds
   half again to the pMOS pair's kick and input capacitance.
2. nMOS input pair 30 um wide instead of 20 um: 1.424 and 1.277 ns. The
   larger drain capacitance on fp and fn costs more at 0.6 V than the current
   gains at 0.4875 V.
3. SR latch NANDs widened (nMOS 3 um, pMOS 2 um): 1.411 and 1.176 ns. The
   two NAND delays of the falling output shrink by 0.02 ns only.
4. nMOS tail (XMN3, XMN4) 3 um instead of 1.5 um: 1.235 and 1.065 ns, and
   at 6 um 1.148 and 1.008 ns. The wider tail lowers the common source and
   gives the nMOS pair more gate drive in the middle of the range, which is
   what the decision needs. It also runs the pair at a larger overdrive at
   0.8625 V: with 3 um the kick there rose from 153 to 230 mV at ff_cold and
   from 184 to 231 mV at tt, and the offset of every one of the 20 samples at
   ss_hot and 0.8625 V grew by about a third (sigma 5.01 to 6.85 mV on the
   schematic with the same draws), against the 4 mV limit. The top
   transition at ff_cold, already 0.71 LSB late from the kick on the shared
   input, would move further.

Attempt 4 points at the remedy: more tail current in the middle of the range
without more at the top, for example a tail whose gate drive falls as the
input rises, or a second tail enabled only below mid-range.

## Status

Not fixed. The case is on the open list. The decision still completes well
inside the 2 ns evaluation half period, so the ramp at ss_cold converts
without a missing code. A fix needs more gate drive in the middle of the
range (wider input pairs, which raise the kick and the input capacitance that
the source sees) or second stages that respond to a smaller swing of fp and
rp1.
