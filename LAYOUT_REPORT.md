# Comparator slice layout, first cut

## 1. Design

The slice cell lovaq_comparator is drawn by layout/lovaq_comparator.py with klayout.db and the kit's SG13_dev PCells. `make gds` writes build/gds/lovaq_comparator.gds, which is not committed. This cut holds the back end of spice/lovaq_comparator.spice (latch XMP21 to XMP26 and XMN21 to XMN30, output buffers XMP27 to XMP30 and XMN31 to XMN34, SR latch XMP31 to XMP34 and XMN35 to XMN38), the rails and lines that abut, and an empty region for the input stage. The slice is 30.0 um wide and 44.7 um tall (1341 um2).

Each device is placed from the table DEVICES, one line per mirrored pair (name, partner, type, w, l, ng, row, x, orientation, strip taken up). The partner goes to the mirror image about the slice's centre line, so the two sides of the latch and of the SR latch are drawn alike. The table is checked against the netlist's instance names and sizes when the script runs and in tests/test_layout.py.

The back end is built as two rows of devices with a routing channel each. Gates face the channel, and each device takes at most one strip into it. The other strip goes to the rail, or to a Metal1 jumper on the rail side for a series node (xn, xp, ep, en, nq, nqb). A left-edge router with vertical constraints assigns the Metal2 tracks. Metal1 drops come from the pins and Metal3 columns carry outn and outp between the channels. Every wire goes through helpers that record its net, and the script stops when wires of two nets touch.

The floorplan from the bottom is given in the following table.

| y (um) | Content |
|---|---|
| 0.0 to 0.8 | vss rail, Metal1 over a ptap strip |
| 0.8 to 20.8 | Free for the preamplifiers, with inp (Metal2, full width, at 10.4) and inn (Metal2, x 1.8 to 28.2, at 11.2) |
| 21.0 to 21.8 | vss rail with ptap (labelled vss) |
| 22.65 to 26.65 | Row n1: latch nMOS |
| 27.55 to 30.05 | Channel 1: clk and clkb full width, then fp1 rp1 xp fn1 outn rn rp outp xn rn1 |
| 30.95 to 32.95 | Row p1: latch pMOS, hanging from the vdd rail |
| 33.8 to 34.6 | vdd rail with ntap (labelled vdd), in the n-well of both pMOS rows |
| 35.45 to 37.25 | Row p2: buffer and SR pMOS |
| 38.15 to 40.15 | Channel 2: outn outp bn1 bp2 bn2 bp1 q qb |
| 41.05 to 43.05 | Row n2: buffer and SR nMOS |
| 43.9 to 44.7 | vss rail with ptap |

The three vss rails are joined by a Metal3 strap at x 0.4 to 1.2. The preamplifier outputs fp1, rp1, rp, rn, rn1 and fn1 leave channel 1 downwards on Metal3 columns that end at the top of the input region, ready for the input stage to land on.

## 2. Ports

Every port is labelled in the top cell on the metal's pin purpose (read by Magic as a port) and on its text purpose (read by the kit's LVS), with a pin shape. The ports are listed in the following table.

| Port | Metal | Where |
|---|---|---|
| inp | Metal2 | full-width line in the input region, abuts |
| inn | Metal2 | line in the input region, 1.8 um short of both sides, so each slice keeps its own tap |
| clk, clkb | Metal2 | full-width tracks of channel 1, abut |
| q, qb | Metal2 | tracks of channel 2 |
| vdd | Metal1 | rail at 33.8 um, abuts |
| vss | Metal1 | rail at 21.0 um, abuts (the other two vss rails are joined to it) |

## 3. Helpers for the input stage

place_pair_common_centroid() draws a matched pair with a common source as one finger array A B B A (repeated for ng above 2), with a separate one-finger dummy at each end whose gate, source and drain sit on one Metal1 plate for a rail. Source and drains run on Metal2 lines over the array, A's gates are contacted beyond the far edge and B's beyond the near edge. It refuses a pair with an odd finger count or without a common source. It is not yet used in the slice.

## 4. Own rule check

layout/rules.py checks two kit rules on a GDS with the layer numbers of the kit's sg13g2.lyp. LU.b reports every part of an N+ area (Activ not under pSD, or under nSD, outside NWell) that lies more than 20 um from a substrate tie (p+ Activ outside NWell with a contact under Metal1). The wide-metal rules report edge pairs closer than 0.22 um (Metal1, beside a line wider than 0.3 um) or 0.24 um (Metal2 to Metal5, wider than 0.39 um) over a parallel run above 1 um, closer than 0.6 um where width and run both pass 10 um, and closer than 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. It prints a count for each of the 12 rules and exits 1 on any violation and 2 on a missing or unreadable file. `make rules` runs it on the slice.

tests/test_rules.py writes the cases in tests/cases/rules/ (rectangles in text) into GDS files in a temporary folder. The cases are a clean layout with several rules met at exactly their limit, three LU.b violations (a far N+ area, an N+ strip whose far end is out of reach, a tie without a contact), and one violation each of M1.e, M2.e, M4.f and TM2.bR. Further tests feed it a missing file, a truncated GDS and noise, and build the slice and check it.

## 5. Results

The checks run on this branch and what they printed are listed in the following table.

| Check | Command | Result |
|---|---|---|
| Kit DRC, main and maximal decks | run_drc.py --mp=1 --no_density on build/gds/lovaq_comparator.gds | 0 errors |
| Kit DRC with density | run_drc.py --mp=1 --density_thr=1 | 0 errors besides the 9 global minimum density rules (AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c), one each, as expected for an unfilled cell |
| Kit DRC on three abutting slices | run_drc.py on a scratch cell of three instances at 30 um pitch | 0 errors |
| LVS | signoff extract on a scratch analog configuration (build/lvs/backend.toml) with a scratch subcircuit of the 32 back-end devices | netgen: circuits match uniquely, 32 devices and 8 ports |
| signoff drc and lvs | signoff run build/lvs/backend.toml --only drc,lvs | both PASS, area 1341 um2 |
| Kit KLayout LVS | run_lvs.py on the slice against the same subcircuit written with M elements (the kit's reader takes MOS devices only in that form) | PASS (netlists match), strict port mode |
| Own rules on the slice | make rules | 0 for all 12 rules |
| Own rules with the ties of the upper two vss rails removed (scratch) | rules.py | LU.b 18 (the kit deck reports 12 LU.b, counted per cell) |
| Common-centroid helper | scratch cells of XMN1 and XMN2 (ng=4 each, ABBA ABBA, two dummies) with a ptap rail, and of XMP7 and XMP8 (ng=2 each, ABBA) with an ntap rail | kit DRC 0 errors, rules.py clean, LVS match with the dummies dropped, for both. The first pMOS run shorted inp to inn, because the pMOS PCell draws each gate finger twice, and the helper now reads the fingers as a set |
| Unit tests | make test | 166 passed (18 of them new: 12 in test_rules.py, 6 in test_layout.py) |

The antenna rules were not run.

## 6. Open items

- The input stage is not drawn. The rails of the input region are a guess: the bottom rail is vss, and it may have to become a vdd rail in an n-well if the pMOS preamplifier is placed at the bottom as the mirror image of the nMOS one about inp and inn. Metal3 columns for the clock drops of the input stage must keep clear of the stub columns and of x 14 and 16.
- FN, FP and their counterparts, and the input lines to the pairs, are not routed yet (matched routing comes with the input stage).
- signoff/lovaq.toml has no layout key and signoff/slice.toml does not exist, as asked. The estimated wire loads stay in the netlist until the whole slice is drawn and extracted.
- The scratch LVS configuration and back-end subcircuit live in build/lvs/ and are not committed. The subcircuit is the 32 back-end lines of spice/lovaq_comparator.spice under the slice's port list. The configuration is of kind analog for ihp-sg13g2, with the tt, ss_cold and ff_cold corners of the limits file and one cell (layout build/gds/lovaq_comparator.gds, that subcircuit as schematic, ports "inp inn clk clkb q qb vdd vss").
- The slice's array of 15 for the abutment check of signoff is not built.
