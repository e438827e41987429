# Decision time of the drawn slice at ss_cold and 0.3375 V

## Failure

The first complete drawing missed the 1.5 ns decision-time row at one point,
ss_cold and 0.3375 V, where the decision runs through the pMOS path: 1.73 ns
against 1.14 ns for the schematic (`signoff sim signoff/slice.toml decision
--corner ss_cold --at vcm=0.3375`, with and without `--schematic`).

## Cause

Removing the wiring capacitance of one net pair at a time from the
extracted netlist of that point (one run each, on a drawing that gave 1.553
ns) shortened the decision by the following amounts, with every other net
left as extracted.

| Nets removed | Wiring (fF) | Decision, falling q (ns) | Change (ns) |
|---|---|---|---|
| none | | 1.553 | |
| outn, outp | 9.7 | 1.254 | -0.30 |
| rp1s, rn1s | 9.4 | 1.295 | -0.26 |
| bn, bp | 8.6 | 1.414 | -0.14 |
| rp1, rn1 | 7.0 | 1.507 | -0.05 |
| xn, xp, rp, rn | 7.4 | 1.506 | -0.05 |
| q, qb | 7.7 | 1.503 | -0.05 |
| all wiring | | 0.924 | -0.63 |

The latch outputs carry most of their wiring on the Metal1 drops across the
latch channel, which holds 13 lines, and the crossing of outn and outp
couples them by 2.4 fF. rp1s runs 21 um from the pMOS path's restore and
clamp devices to the latch, past the pMOS tail row.

## Fix

The decision inverters and the SR latch were moved into the latch rows, the
two lines of each crossing pair were separated by another net's line, the
long columns of fps, rp1s, bn and the early-reset lines moved to Metal4,
the p cascode gates' vss line was shortened so that it no longer ran beside
rp1s, and the bias columns were kept apart from rp1s. rp1s then took the
channel line next to its gates, its restore and clamp devices were placed
at its column, and the channel lines, gate stubs and columns were drawn at
the minimum widths. The point now gives 1.485 ns (1.414 ns rising), and the
row passes at all 12 points with 0.70 to 1.49 ns.

Moving the clock lines out of the latch channel (onto Metal2 below the
latch's pMOS row, and onto Metal5 over the channel) shortened the channel
by 1 um but split the rising and falling decisions to 1.34 and 1.94 ns,
and was not kept.

That left a margin of 15 ps. The netlist that followed (larger pMOS pair and
tail, narrower pMOS cascodes, a clocked foot under the pMOS path's latch
pair) was drawn with the same channels, its cascodes as mirrored devices
above each array, and gives 1.155 ns at this point. A shorter path from the
pMOS path to the latch (the pMOS tail row placed elsewhere than between the
pMOS preamplifier and the latch) and a latch channel of fewer lines would
still shorten it.
