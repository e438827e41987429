# Slice decks and the start-up bench at ss_cold

## Failure

The first CI run with the always-conducting slice (clean clone of commit
95b5ded, 2026-12-26) gave no value for three rows. The yield bench stopped in
all four of its runs, and the model bench at ss_cold and ss_hot, each because
one slice's decisions all fell on one side of its threshold, so that its flip
lay beyond the 47.6 mV that the bisection can reach. At tt the model bench's
levels lay 19.7 to 40.9 mV below their taps, with a delay of 2.09 ns, against
0.4 mV of offset from the offset bench. The start-up bench gave no value at
ss_cold in either start, because the DC sweep of vdd after the transient did
not converge at 0.03 V.

## Cause

The slice decks of the yield and model benches start from a supply ramp of
0.5 ns without an operating point, and the first bisection window followed
8 ns later. The first cut's clocked tails needed no bias. The new slice's tails
are biased inside the slice, and from zero its bias takes about 60 ns to settle
within 5 % at ss_cold (start-up bench), so the first decisions, which make the
largest steps, were taken with the tails still starting.

At -40 C and the sweep's first points every device of the slice and the
clock driver is off, and the extracted slice adds a few nodes that only
capacitors reach, so Newton's method found no solution there.

## Fix

The slice decks hold the clock in reset for 200 ns before the first edge
(BIAS_START in lovaq/thresholds.py), which lengthens each deck by that much of
quiet simulation. The start-up deck sets a 1e12 ohm shunt on every node
(`.options rshunt=1e12`), which draws 1 pA at 1 V. Checked on the extracted
slice at ss_cold with `signoff sim signoff/lovaq.toml model --corner ss_cold`
(model_dnl 0.04 LSB, levels within 1.7 mV of their taps) and `signoff sim
signoff/lovaq.toml startup --corner ss_cold --at start=0,1` (72 ns), on
commit 6140ba3, before the next CI run.
