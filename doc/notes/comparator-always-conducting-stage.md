# Always-conducting input stage of the comparator slice

## Design

Both input pairs conduct at all times from tails biased inside the slice.
The bias is a threshold reference (XMB1 to XMB4) whose current is set by the
gate-source voltage of XMB1 across a 100 kohm rhigh resistor. It runs at
2.85 uA a branch at tt and 2.28 uA at ss_cold, and the nMOS and pMOS tails
copy it. A weak pull-up (XMS1) and a device that injects current into the
reference (XMS3) start it, and XMS2 turns the path off once vbn has risen.

The nMOS pair drives FP and FN through nMOS cascodes with their gates on vdd,
and the pMOS pair drives RP1 and RN1 through pMOS cascodes with their gates on
vss. Precharge and pre-discharge devices carry the pairs' currents in reset,
and a NOR of the latch's first inverters closes them again once the latch has
decided. Each integrating node reaches its second stage through a cap_cmim
level shifter whose far plate is restored in reset to a replica level. The
nMOS path's second stage (pMOS) drives RP and RN, which steer the latch's first
input pair. The far plates of the pMOS path (rp1s and rn1s) drive its second
stage (nMOS, to FP1 and FN1) and the latch's second input pair directly, on a
clocked foot. The extra regeneration paths are gated by rp1s and FP1 (rn1s and
FN1). The SR output latch is set and reset from the latch outputs and the
first inverters, and held by weak keepers.

The clamps are gated by the level-shifted nodes, so that a clamp takes over
its side's current a fixed fall below vdd (about 0.35 V for FP), rather than a
threshold below vdd, which would sit under the cascode's source at 1.08 V.

## Attempts

Every figure below was measured on the schematic with the project's benches
(4 kohm sources, clock driver into the lumped idle-slice load) or with the
same decks and internal nodes saved. Decision times are worst of rising and
falling q at 1 mV, power is the slice's own supply at 250 MS/s.

1. First netlist, second stages and the pMOS path's latch pair restored to a
   few uA, tails of 19 uA (nMOS) and 14 uA (pMOS) at tt. Kick 2.1, 3.0 and
   4.0 mV at tt on the worse input (differential 0.59, 0.61 and 0.73 mV),
   decision 1.19, 1.06 and 1.01 ns at tt, 1.37 ns at ss_cold and 0.6 V and
   2.1 ns at ss_cold and 0.3375 V, 105 uW at tt. A start current of a few uA
   moves a 10 to 20 fF node by 0.2 to 0.3 V/ns, so RP, RN, FP1, FN1 and then
   both latch outputs moved together before any signal arrived.
2. Start currents cut to about 0.3 uA. 2.03 ns at ss_cold and 0.3375 V, and
   1.35 ns at ss_hot and 0.8625 V. RP1 now rose at 0.3 V/ns (7 uA a side into
   about 40 fF), and rp1s followed it with a ratio of only 0.6.
3. Tails raised by half, RP1 level shifter 6 um. 0.93 ns at tt and 0.6 V,
   1.17 ns at ss_cold and 0.6 V, 1.42 ns at ss_cold and 0.3375 V, 126 uW.
4. Start currents set to 1.4 uA (second stage) and about 1 uA (latch pair),
   FP level shifter 5 um, extra paths 0.3 um. 1.10 ns at ss_cold and 0.6 V,
   1.32 ns at ss_cold and 0.3375 V, 130 uW.
5. Wider cross-coupled devices and a narrower nMOS path latch pair gave 1.06
   to 1.08 ns at ss_hot and 0.8625 V, no gain. RP and RN differ by about
   10 mV when they pass mid-rail, so the latch is not the limit.
6. Second-stage pMOS 3 um, SR drivers 3 um and 2 um. 1.00 ns at ss_hot and
   0.8625 V. A series pMOS in each SR pull-up, to stop it fighting the
   pull-down, gave 1.02 ns and was dropped.
7. RP1 level shifter 8 um. Run at every corner (commit 532e52e): kick at most
   9.7 mV (ss_hot, 0.8625 V), decision at most 1.255 ns (ss_cold, 0.3375 V).
8. pMOS tail 28 um, pMOS cascodes 4 um. 1.04 ns at ss_cold and 0.3375 V, but
   145 uW at tt.
9. A breakdown by device showed 18 uW in the resets of the latch's source
   nodes, which crowbarred through the latch pairs at the start of reset.
   They were removed, the pMOS path's latch pair got a clocked foot and the
   RP resets were widened to 1 um. 135 uW at tt. Decision at most 1.022 ns
   at the three thresholds and 1.0997 ns over the 15 thresholds at ss_cold
   (0.4875 V), 1.015 ns at ss_hot, kick at most 9.49 mV (ss_hot, 0.8625 V).
   Offset with 8 samples: 3.5 and 4.1 mV at 0.3375 V (ss_cold and ss_hot),
   1.3 and 1.6 mV at 0.6 and 0.8625 V (ss_cold).
10. Offset sensitivities at ss_cold and 0.3375 V, from a 5 mV gate step on
    one device of each pair: 1.0 (pMOS pair), 0.36 (pMOS path latch pair),
    0.10 (RP1 clamp), 0.064 (cross-coupled nMOS), 0.056 (pMOS path second
    stage), 0 (extra paths). With the kit's threshold sigma the latch pair
    gave 2.6 mV and the clamps 1.4 mV. The latch pair was made 4 by 0.5 um,
    the clamps 0.5 by 2 um and the pMOS pair 12 um. Offset with 8 samples at
    0.3375 V: 2.1 mV (ss_cold) and 2.5 mV (ss_hot).
11. The kick at ss_hot and 0.8625 V stayed at 9.1 mV. At 0.1 mV of input, FP
    fell to 0.51 V, 10 mV above the cascode's source, the input device's
    drain fell from 0.58 to 0.50 V, 31 mV from its source, and the drain's
    movement reached the input through the gate charge of a device near
    triode. It came back at the early reset as the opposite peak. The FP
    clamp was made 0.6 by 0.3 um and the nMOS pair 10 by 1 um, which sits its
    common source lower. Kick 5.4 mV, but the decision at ss_cold and
    0.4875 V rose to 1.12 ns, because the clamp takes a larger share of the
    small current there. The nMOS tail was raised to 21 um: 1.056 ns, and
    130 uW at tt with a steady input (146 uW with the input alternating
    every cycle, which toggles the SR latch every cycle).

12. Offset with 20 samples on the netlist of attempt 11: 1.78, 2.20 and
    2.59 mV at ss_cold and 2.21, 2.35 and 3.22 mV at ss_hot (0.3375, 0.6 and
    0.8625 V), against the 3.0 mV target. Sensitivities at ss_hot and
    0.8625 V: 1.0 (nMOS pair), 0.40 (second-stage pMOS), 0.24 (nMOS
    cascode), 0.12 (nMOS path latch pair), 0.10 (FP clamp). With the kit's
    sigma that is 1.7, 1.6, 1.3, 0.8 and 0.8 mV for the pairs. The cascode
    counts because the input device works with only 50 to 80 mV of
    drain-source voltage there, so its current follows the cascode's source.
    A trial with 12 um cascodes, second-stage pMOS of 4 by 0.3 um and a
    0.9 by 0.45 um clamp lowered the second stage's share to 1.1 mV and the
    cascodes' to 0.8 mV, but took the decision at ss_cold and 0.4875 V from
    1.055 to 1.141 ns, so it was not kept.
13. 12 um cascodes and second-stage pMOS of 4 by 0.2 um. Sensitivities 0.38
    (second stage) and 0.16 (cascode), 1.3 and 0.7 mV for the pairs, and the
    kick at ss_hot and 0.8625 V fell from 8.2 to 6.3 mV. The decision at
    ss_cold and 0.4875 V rose to 1.089 ns. The 20-sample sigma at ss_hot and
    0.8625 V stayed at 3.24 mV, carried by one sample at -7.55 mV that is
    also the lowest at ss_cold (-5.75 mV), so a device of the nMOS path that
    this analysis did not rank (the current factors were not stepped) still
    dominates. The offset target of 3.0 mV is missed at that one point. The
    next step is a 100-sample run there and a current-factor step on the
    nMOS pair, the cascodes and the second stage.

## Result

Every figure below comes from `signoff sim signoff/lovaq.toml BENCH
--schematic` on the netlist of attempt 13, with the idle-slice clock load
of this slice.

The kick on the worse input, with the differential kick in parentheses, is
given in the following table (mV).

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 0.33 (0.24) | 1.06 (0.20) | 2.23 (0.29) |
| ss_cold | 0.59 (0.15) | 1.10 (0.13) | 2.79 (0.43) |
| ss_hot | 0.48 (0.22) | 1.69 (0.26) | 6.35 (1.26) |
| ff_cold | 0.31 (0.25) | 0.86 (0.22) | 1.54 (0.20) |

The decision time at 1 mV is given in the following table (ns). The slow
corners were run at all 15 thresholds, and the last column gives their worst.

| Corner | 0.3375 V | 0.6 V | 0.8625 V | Worst of 15 thresholds |
|---|---|---|---|---|
| tt | 0.844 | 0.781 | 0.765 | not run |
| ss_cold | 1.024 | 1.050 | 0.981 | 1.089 (0.4875 V) |
| ss_hot | 1.051 | 1.025 | 1.003 | 1.051 (0.3375 V) |
| ff_cold | 0.687 | 0.607 | 0.591 | not run |

The offset sigma of 20 samples is given in the following table (mV).

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| ss_cold | 1.78 | 2.13 | 2.44 |
| ss_hot | 2.19 | 2.26 | 3.24 |

With mismatch off, the offset bisection of attempts 10 and 11 gave -0.02 mV
at ss_cold and 0.3375 V and at ss_hot and 0.8625 V, and 0.05 mV at ss_hot
and 0.3375 V. These runs moved the bracket by 0.03 mV, because at exactly
zero input the symmetric schematic does not decide within the window and
the bench then fails at its middle step (seen at ss_cold and 0.3375 V).

The slice draws 120, 131 and 101 uW at tt with a steady input (0.3375, 0.6
and 0.8625 V) and 136, 146 and 116 uW with the input alternating every
cycle, which toggles the SR latch every cycle. The clock pins take 28 fC
from CLK and 23 fC from CLKB an edge at tt. With that load the clock driver
bench (15 slices) gives edges of 30 to 61 ps, a crossing skew of at most
6.4 ps, a slice-to-slice skew of 0.1 ps and 1.36 mW at tt (netlist of
attempt 11, whose clock pins are the same).

The bias starts in every case (netlist of attempt 11, whose bias is the
same). From the zero-current state at full vdd the tail currents settle
within 5 % in 67 ns (ss_cold), 46 ns (tt), 67 ns (ss_hot) and 35 ns
(ff_cold). With a 1 us supply ramp they are within 5 % before the ramp
ends at every corner, and a DC sweep of vdd from 0 V ends at the same
currents (24.8 and 18.9 uA at ss_cold, 36.8 and 40.0 uA at ff_cold, with
the inputs at 0.5 V).

## Open

The FP clamp does not yet hold FP above the cascode's source plus a
saturation voltage in a slow decision. With 0.1 mV of input (decision bench
deck, vdiff = 0.1 mV) FP falls to 0.548 V at ss_hot and 0.8625 V, 21 mV above
the cascode's source, which itself falls from 0.590 to 0.525 V. At ss_cold,
tt and ff_cold the margin is 87, 50 and 84 mV. The kick bench at 10 mV and
the decision bench at 1 mV decide before FP gets there. A clamp of 1 by
0.3 um stopped FP at 0.625 V and one of 2 by 0.3 um at 0.71 V at ss_hot,
but they took the decision at ss_cold and 0.4875 V to 1.15 ns and above,
because at that threshold the nMOS tail is in triode and the clamp takes a
large share of its small current. A clamp whose strength follows the tail
current is the next step.
