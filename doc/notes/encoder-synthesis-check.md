# Encoder synthesis check reports undriven outputs

## Failure

The first synthesis script for the encoder power estimate stopped at
`check -assert` with four problems: every bit of `code` was reported as used
but not driven, although the written netlist connected each bit to the Q pin of
an sg13g2_dfrbpq_1.

## Cause

The script read the typical Liberty only in `dfflibmap` and `abc`. Yosys then
holds the mapped standard cells as unknown modules without port directions, so
`check` cannot tell that Q is an output and counts the flip-flops' outputs as
loads.

## Fix

The script reads the Liberty with `read_liberty -lib` before the RTL, so every
standard cell is a black box with its pin directions. `check -assert` then
passes, and it stays in the script to catch a real undriven net.
