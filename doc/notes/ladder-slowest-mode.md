# Ladder slowest mode slower than planned

## Failure

The ladder bench at tt, with the 15 comparator slices on the taps, measured a
slowest-mode time constant of 1.19 ns instead of the planned 0.9 ns. The middle
tap kept 23 % of an equal kick into every tap 2 ns after the kick.

## Cause

The architecture counted only the 0.35 pF cap_cmim at each tap. Each slice adds the
gates of its nMOS and pMOS input devices and of their channel-charge dummies on
inn, about 100 fF in the reset phase, so each tap carries about 0.45 pF.

Note also that the middle tap's share of a kick that is equal at every tap is
about 4/pi times the slowest mode's own decay, because an equal kick projects
onto that mode with a weight of 4/pi at the middle of the ladder. At 0.9 ns the
middle tap therefore keeps about 14 % after 2 ns, not the mode's 11 %.

## Fix

Each segment was lowered to 70 ohm (rppd 3 um wide and 0.54 um long), which
keeps the 0.35 pF decoupling on each tap against the slices' kicks. The ladder
bench at tt (signoff sim, schematic) then gave a time constant of 0.84 ns and a
residue of 11.4 % at the middle tap. The price is a larger static error at the
ends: taps 1 and 15 sit 4.6 mV inward, against 3.25 mV with 100 ohm, since the
10 ohm reference resistors are a larger share of the shorter ladder. The model
takes the taps from the ladder's operating point, so this error is known
rather than random. The ladder current rises to about 0.53 mA, which the
references supply and which is not in the power row.

A smaller cap_cmim (0.25 pF) was also tried in a scratch run of the same
bench and gave 0.93 ns and 14 %, but it leaves each tap with less charge to
absorb a slice's kick.
