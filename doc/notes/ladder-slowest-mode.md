# Ladder slowest mode slower than planned

## Failure

The ladder bench at tt, with the 15 comparator slices on the taps, measured a
slowest-mode time constant of 1.19 ns instead of the planned 0.9 ns. The middle
tap kept 23 % of an equal kick into every tap 2 ns after the kick.

## Cause

The plan counted only the 0.35 pF cap_cmim at each tap. Each slice adds the
gates of its nMOS and pMOS input devices and of their channel-charge dummies on
inn, about 100 fF in the reset phase, so each tap carries about 0.45 pF.

Note also that the middle tap's share of a kick that is equal at every tap is
about 4/pi times the slowest mode's own decay, because an equal kick projects
onto that mode with a weight of 4/pi at the middle of the ladder. At 0.9 ns the
middle tap therefore keeps about 14 % after 2 ns, not the mode's 11 %.

## Fix

Not applied yet, since the ladder is outside this change. Reducing each
cap_cmim to 12.9 um by 12.9 um (0.25 pF) brings the total back to about
0.35 pF a tap. In a scratch run of the same bench this gave 0.93 ns and a
residue of 14 % at the middle tap, with the tap errors unchanged. Shortening
each segment to about 80 ohm (l of 0.35 um) instead gives 0.96 ns and 15 %,
but moves taps 1 and 15 to 4.0 mV inward.
