# Kickback peak not cancelled by the channel-charge dummies

## Failure

The kickback bench (4 kohm sources, 10 mV differential, clock driver with 14
idle slices) measures a peak input disturbance far above the 20 mV limit at
every corner and threshold. The figures below are from the schematic, in the
signoff run of 2026-12-25, with dummies of two thirds of each input device's
area on CLK (nMOS pair) and CLKB (pMOS pair).

| Corner | 0.3375 V | 0.6 V | 0.8625 V |
|---|---|---|---|
| tt | 86 mV | 145 mV | 318 mV |
| ss_cold | 72 mV | 145 mV | 264 mV |
| ss_hot | 61 mV | 148 mV | 271 mV |
| ff_cold | 134 mV | 144 mV | 362 mV |

With ideal clocks the first sizing gave 173, 101 and 342 mV at tt with the
dummies and 161, 68 and 228 mV with them removed, so the dummies raise the
peak rather than lower it.

The kick is almost all common mode. Read from the twelve kickback.raw files
of the same run over the row's window (the last whole clock period), the
peak of (v(inp) - v(srcp)) - (v(inn) - v(srcn)) is 4.0 to 8.6 mV, against
61 to 362 mV on either input alone; at 0.8625 V and tt, 5.9 mV against
318 mV. The row judges each input on its own, as the specification defines
it, so this does not meet it. In the converter the tap feed resistors give
both inputs the same source impedance, so the kick stays common mode there
too, which fits the ramp's clean codes; the converter's differential kick
itself was not measured in that run.

## Cause

The dummies cancel the charge but not its timing. With ideal sources on the
inputs and a 0 V probe in series with each gate, at 0.8625 V and tt, the nMOS
dummy on inp gives back 24 fC within 50 ps of the CLK edge, while the input
device draws its 19 fC over the following 200 ps, as fp falls and the device
goes from saturation into triode. The net charge after the evaluation edge is
0.3 fC, but the instantaneous difference reaches 18 fC. In evaluation an input
node carries only about 36 fF (the 4 kohm discharge time constant is 144 ps),
so every femtocoulomb left uncancelled for longer than a few tens of
picoseconds shows as about 28 mV. The reset edge has the same mismatch in the
other direction, because the dummy forms its channel on the CLK edge and the
input device releases its charge only as the precharge lifts fp.

The swing limit does not help enough, because the second stage fires only
after fp has fallen by a pMOS threshold, and by then fp is close to its floor.

## What was tried

Delaying or slowing the dummy clock with ideal sources (30 to 100 ps delay,
150 to 300 ps edges), moving the dummies to rp and rn (timed by the second
stage), dummy areas from 0.15 to 0.67 of the input device, a narrower tail and a faster
precharge each left the peak above 130 mV at 0.8625 V and tt.

## Status

Not fixed. Reaching 20 mV needs the instantaneous charge to match within
about 0.7 fC, or an input that does not switch its own channel each cycle
(for example a static input stage), or much more capacitance on each input,
which the 250 ohm converter source cannot drive. Each of these changes the
architecture and needs its own review.
