# Offset of the extracted slice at the lowest threshold

## Failure

With the converter's configuration pointed at the extracted slice and the
estimated wire loads removed from the netlist, the offset bench gave a sigma
of 4.08 mV at ss_hot and 0.3375 V (20 samples, `signoff sim
signoff/lovaq.toml offset --corner ss_cold,ss_hot --samples 20`, 2026-12-25,
commit a719be9), against the 4 mV limit. The other five points were 2.58 to
3.60 mV. The schematic without wire loads gave 4.06 mV at the same point.

## Cause

A 10 mV step in series with the gate of one device at a time (schematic,
mismatch off, ss_hot and 0.3375 V) moved the offset by the following amounts.

| Device | Shift (mV) | Device | Shift (mV) |
|---|---|---|---|
| XMP7, pMOS input | 12.75 | XMN21, latch nMOS | -1.75 |
| XMN1, nMOS input | 2.85 | XMN27, extra path | -0.65 |
| XMN25, latch input of the pMOS path | -3.15 | XMP21, latch pMOS | -0.65 |
| XMN11, pMOS path second stage | 0.45 | XMP3, XMN23, XMN28 | under 0.1 |

With each device's threshold sigma from the kit, the latch (XMN25, XMN21,
XMN27) contributes about 3.0 mV of the 3.7 mV predicted. The pMOS path's
gain to the latch is only about 3 at this threshold. The kick through the
4 kohm sources costs part of it: with 1 ohm sources the shift from XMN25
falls from 3.15 to 1.95 mV and the one from XMN1 to zero, so the nMOS pair's
kick, not its current, reaches the decision there.

## Fix

The pMOS path's latch input pair (XMN25, XMN26) is 8 um wide instead of
4 um, and the cross-coupled nMOS (XMN21, XMN22) 3 um instead of 2 um. On the
schematic at ss_hot and 0.3375 V the sigma went from 4.06 to 3.58 mV, and the
decision time at ss_cold and 0.3375 V from 1.07 to 1.14 ns. Longer latch
devices at the same width made it worse (4.30 to 4.60 mV). A narrower pMOS
tail (8 and 4 um) moved the shift from XMN25 by under 0.3 mV, and a pMOS
pair 12 um wide gave 4.03 mV. Widening the nMOS path's
latch inputs (XMN23, XMN24) as well did not help at 0.8625 V and was left
out.

On the extracted slice with the mirrored pairs and these sizes (commit
ca2d54d) the sigma was 2.07 to 3.84 mV, worst at ss_hot and 0.8625 V, with
2.86 mV at ss_hot and 0.3375 V. With the common-centroid pairs (commit
f772c1a) it was 2.36 to 3.81 mV, worst at ss_hot and 0.3375 V, and with
the idle-slice clock load re-measured on the extracted slice (commit
78f3fec) it is 2.35 to 3.78 mV. The two drawings differ little
electrically, but the fixed draws do not stay with the devices when the
netlist changes: on the schematic, going from two to four fingers in the
pMOS pair alone gave 20 samples at ss_hot and 0.8625 V that are unrelated to
those before (sigma 3.21 and 5.01 mV). A sigma from 20 samples has a standard
error of about 16 %, so a margin of 5 % is thin.

A run with 60 samples on the same slice (`signoff sim signoff/lovaq.toml
offset --samples 60`, commit a79bda8, earlier clock load) gave 2.63 to
3.69 mV over the six points, worst at ss_hot and 0.3375 V. Split into groups of 20 samples, the
sigma there is 3.81, 4.20 and 2.87 mV, and at ss_hot and 0.8625 V 3.00, 4.07
and 3.24 mV. The row is met on its fixed draws, but another set of 20 draws
could miss it. A larger margin needs more gain ahead of the latch at both
ends of the range, which the note on the kickback peak and the note on the
decision time between the lower thresholds both come back to.
