# Drawn slice that decided one way only

## Failure

The first drawing of the always-conducting slice that passed DRC and LVS
gave no decision time at 5 of the 12 points of the decision row (`signoff
run signoff/slice.toml`): at tt, ss_cold and ss_hot with 0.3375 V, and at tt
and ss_hot with 0.8625 V, q did not move, so the slice decided one way for
both signs of the 1 mV input.

## Cause

The extracted wiring of the matched nets was out of balance by more than the
2 % that moves the trip point by about 1 mV. The single bias circuit drew
its columns on the right half only, and the two decoupling capacitors sat on
either side of the level-shift capacitors, one on vrp and one on vrn. The
extraction showed the following couplings.

| Net pair | Wiring (fF) | Largest difference |
|---|---|---|
| rp1s, rn1s | 9.52, 10.28 | 0.76 fF from rn1s to the vrp column beside it |
| fp, fn | 5.76, 5.95 | 0.68 fF from fn to vrp, 0.29 fF from fp to vrn |
| fps, fns | 8.22, 8.26 | 0.49 fF to the decoupling capacitor's vss plate |

## Fix

Every bias column that crosses the signal area is drawn as a mirrored pair
(vref, vbp and vrp reach the pMOS tail row on both sides), and the two
decoupling capacitors were moved below the bias row, away from the
level-shift capacitors. The pairs then differ by 0.2 to 1 %, and all 12
points decide (0.65 to 1.73 ns at that commit).
