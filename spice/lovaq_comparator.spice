* ============================================================================
* lovaq_comparator.spice : three-stage dynamic comparator with complementary inputs
* ============================================================================

.subckt lovaq_comparator inp inn clk clkb q qb vdd vss

* ----------------------------------------------------------------------------
* nMOS preamplifier
* ----------------------------------------------------------------------------
* 5 um2 a device for 2.5 mV of pair offset. A W/L of 80 keeps the overdrive
* low, so the preamplifier has gain before fp and fn reach their floor.
XMN1  fp    inp   tn    vss sg13_lv_nmos  w=20u   l=0.25u ng=4
XMN2  fn    inn   tn    vss sg13_lv_nmos  w=20u   l=0.25u ng=4
* tail, narrow to set the current and keep the pair near weak inversion
XMN3  tn    stopn ts    vss sg13_lv_nmos  w=1.5u  l=0.13u ng=1
XMN4  ts    clk   vss   vss sg13_lv_nmos  w=1.5u  l=0.13u ng=1
* precharge, restores 30 fF within the reset half period
XMP1  fp    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* nMOS path second stage
* ----------------------------------------------------------------------------
* 0.26 um long, so their mismatch stays small against the preamplifier gain
XMP3  rp    fp    sp    vdd sg13_lv_pmos  w=6u    l=0.26u ng=1
XMP4  rn    fn    sn    vdd sg13_lv_pmos  w=6u    l=0.26u ng=1
* enables, as wide as the devices they feed
XMP5  sp    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP6  sn    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
* resets, minimum width
XMN7  rp    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN8  rn    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* pMOS preamplifier
* ----------------------------------------------------------------------------
* 4 um2 a device, and wide for speed at the lowest threshold. Four fingers
* a device, so that the pair is drawn common-centroid (A A B B B B A A).
XMP7  rp1   inn   tp    vdd sg13_lv_pmos  w=8u    l=0.5u  ng=4
XMP8  rn1   inp   tp    vdd sg13_lv_pmos  w=8u    l=0.5u  ng=4
* tail, wide so that the pair alone sets the current at 0.3375 V
XMP9  tp    stopp tq    vdd sg13_lv_pmos  w=16u   l=0.13u ng=4
XMP10 tq    clkb  vdd   vdd sg13_lv_pmos  w=16u   l=0.13u ng=4
* resets, minimum width
XMN9  rp1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN10 rn1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1


* ----------------------------------------------------------------------------
* pMOS path second stage
* ----------------------------------------------------------------------------
* small gates keep the load on rp1 and rn1 low
XMN11 fp1   rp1   sp1   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN12 fn1   rn1   sn1   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
* enables, as wide as the devices they feed
XMN13 sp1   clk   vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN14 sn1   clk   vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
* resets, minimum width
XMP13 fp1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP14 fn1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Swing limits
* ----------------------------------------------------------------------------
* stopn falls once rp or rn has risen and opens the nMOS tail, so fp and fn
* stop short of vss. Each series stack is split in two with the order
* swapped, so that rp and rn see the same gate load and the gate adds no
* offset.
XMP15 nor1  rp    vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP16 stopn rn    nor1  vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP17 nor2  rn    vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP18 stopn rp    nor2  vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
* pull-downs, twice the pMOS halves for a fast turn-off
XMN15 stopn rp    vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN16 stopn rn    vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1

* stopp rises once fp1 or fn1 has fallen and opens the pMOS tail
XMP19 stopp fp1   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP20 stopp fn1   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMN17 stopp fp1   nand1 vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN18 nand1 fn1   vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN19 stopp fn1   nand2 vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN20 nand2 fp1   vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Cross-coupled inverters. The wide pMOS raise the trip point away from the
* region where every device is barely on at 1.08 V and -40 C. The nMOS are
* long for matching and wider than the pMOS, which lowers the latch's own
* offset against the small gain of the pMOS path at the lowest threshold.
XMP21 outn  outp  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMP22 outp  outn  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMN21 outn  outp  xn    vss sg13_lv_nmos  w=3u    l=0.26u ng=1
XMN22 outp  outn  xp    vss sg13_lv_nmos  w=3u    l=0.26u ng=1

* input pair from the nMOS path, long for matching
XMN23 xn    rp    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1
XMN24 xp    rn    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1

* input pair from the pMOS path, the only one near the lowest threshold.
* Twice as wide as the nMOS path's, because the pMOS preamplifier's gain
* there is only about 3, and a stronger pair lets its difference outweigh
* the latch's mismatch.
XMN25 xn    rp1   vss   vss sg13_lv_nmos  w=8u    l=0.2u  ng=1
XMN26 xp    rn1   vss   vss sg13_lv_nmos  w=8u    l=0.2u  ng=1

* Extra paths, on while rp1 has risen and fp1 has not yet fallen. Narrow,
* because they pull both outputs and at 1.08 V only speed the common mode.
XMN27 outn  rp1   ep    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN28 ep    fp1   vss   vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN29 outp  rn1   en    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN30 en    fn1   vss   vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* resets to vdd, minimum width
XMP23 outn  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP24 outp  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP25 xn    clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP26 xp    clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Both buffers load the latch alike whatever the SR state, so the SR latch
* leaves no memory of the last decision on outp and outn.
XMP27 bn1   outn  vdd   vdd sg13_lv_pmos  w=0.6u  l=0.13u ng=1
XMN31 bn1   outn  vss   vss sg13_lv_nmos  w=0.4u  l=0.13u ng=1
XMP28 bp1   outp  vdd   vdd sg13_lv_pmos  w=0.6u  l=0.13u ng=1
XMN32 bp1   outp  vss   vss sg13_lv_nmos  w=0.4u  l=0.13u ng=1
* second inversions, three times the first to drive the SR gates
XMP29 bn2   bn1   vdd   vdd sg13_lv_pmos  w=1.8u  l=0.13u ng=1
XMN33 bn2   bn1   vss   vss sg13_lv_nmos  w=1.2u  l=0.13u ng=1
XMP30 bp2   bp1   vdd   vdd sg13_lv_pmos  w=1.8u  l=0.13u ng=1
XMN34 bp2   bp1   vss   vss sg13_lv_nmos  w=1.2u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR output latch
* ----------------------------------------------------------------------------
* q = nand(bn2, qb), sized to drive three gate inputs and a wire
XMP31 q     bn2   vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMP32 q     qb    vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMN35 q     bn2   nq    vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMN36 nq    qb    vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1

* qb = nand(bp2, q)
XMP33 qb    bp2   vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMP34 qb    q     vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMN37 qb    bp2   nqb   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMN38 nqb   q     vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1

.ends lovaq_comparator
