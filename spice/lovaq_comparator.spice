* ============================================================================
* lovaq_comparator.spice : three-stage dynamic comparator with complementary inputs
* ============================================================================

.subckt lovaq_comparator inp inn clk clkb q qb vdd vss

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* Each reference is a long device with its gate on a rail feeding a diode, so
* the slice needs no start-up and no bias line.
XMB1  vbn   vss   vdd   vdd sg13_lv_pmos  w=0.5u  l=6u    ng=1
XMB2  vbn   vbn   vss   vss sg13_lv_nmos  w=1u    l=2u    ng=1
XMB3  vbp   vdd   vss   vss sg13_lv_nmos  w=0.5u  l=12u   ng=1
XMB4  vbp   vbp   vdd   vdd sg13_lv_pmos  w=1u    l=2u    ng=1

* ----------------------------------------------------------------------------
* nMOS preamplifier
* ----------------------------------------------------------------------------
* 4.8 um2 a device for 2.5 mV of pair offset, narrow for a small Cgd, and
* two fingers for the common-centroid pair
XMN1  cp    inp   tn    vss sg13_lv_nmos  w=4u    l=1.2u  ng=2
XMN2  cn    inn   tn    vss sg13_lv_nmos  w=4u    l=1.2u  ng=2
* Tail, on in both phases. A switched tail moves tn on every edge and kicks
* the inputs through Cgs. Long for a low Vdsat at 0.6 V and 1.08 V.
XMN3  tn    vbn   vss   vss sg13_lv_nmos  w=36u   l=2u    ng=9
* steering: into fp and fn in evaluation, to vdd in reset
XMN41 fp    clk   cp    vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMN42 fn    clk   cn    vss sg13_lv_nmos  w=2u    l=0.13u ng=1
* Dumps, half the steering width, so that cp sits in reset near its level
* at the end of evaluation and the input pair sees the same drain voltage.
XMN43 vdd   clkb  cp    vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN44 vdd   clkb  cn    vss sg13_lv_nmos  w=1u    l=0.13u ng=1
* Gate capacitance on cp and cn. It absorbs the charge of the steering
* edges, which otherwise reaches the inputs through Cgd.
XMP47 vdd   cp    vdd   vdd sg13_lv_pmos  w=4u    l=2u    ng=1
XMP48 vdd   cn    vdd   vdd sg13_lv_pmos  w=4u    l=2u    ng=1
* precharge
XMP1  fp    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
* Floor clamps. fp stops about 0.1 V above cp, so the steering device stays
* out of deep triode and cp, tn and the inputs hold still at 0.8625 V.
XMN45 vdd   vdd   fp    vss sg13_lv_nmos  w=3u    l=0.13u ng=1
XMN46 vdd   vdd   fn    vss sg13_lv_nmos  w=3u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* nMOS path second stage
* ----------------------------------------------------------------------------
XMP3  rp    fp    sp    vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP4  rn    fn    sn    vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
* enables
XMP5  sp    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP6  sn    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
* resets
XMN7  rp    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN8  rn    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* pMOS preamplifier
* ----------------------------------------------------------------------------
* The mirror image of the nMOS preamplifier. 2.4 um2 a device for 2.0 mV.
XMP7  cp1   inn   tp    vdd sg13_lv_pmos  w=4u    l=0.6u  ng=2
XMP8  cn1   inp   tp    vdd sg13_lv_pmos  w=4u    l=0.6u  ng=2
* tail, on in both phases
XMP9  tp    vbp   vdd   vdd sg13_lv_pmos  w=36u   l=2u    ng=9
* steering
XMP41 rp1   clkb  cp1   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMP42 rn1   clkb  cn1   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
* dumps
XMP43 vss   clk   cp1   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP44 vss   clk   cn1   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
* gate capacitance on cp1 and cn1
XMN47 vss   cp1   vss   vss sg13_lv_nmos  w=4u    l=2u    ng=1
XMN48 vss   cn1   vss   vss sg13_lv_nmos  w=4u    l=2u    ng=1
* resets
XMN9  rp1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN10 rn1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
* ceiling clamps
XMP45 vss   vss   rp1   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1
XMP46 vss   vss   rn1   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* pMOS path second stage
* ----------------------------------------------------------------------------
XMN11 fp1   rp1   sp1   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMN12 fn1   rn1   sn1   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
* enables
XMN13 sp1   clk   vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMN14 sn1   clk   vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
* resets
XMP13 fp1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP14 fn1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Cross-coupled inverters. The wide pMOS raise the trip point away from the
* region where every device is barely on at 1.08 V and -40 C, and the nMOS
* are long for matching.
XMP21 outn  outp  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMP22 outp  outn  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMN21 outn  outp  xn    vss sg13_lv_nmos  w=2u    l=0.26u ng=1
XMN22 outp  outn  xp    vss sg13_lv_nmos  w=2u    l=0.26u ng=1

* input pair from the nMOS path, long for matching
XMN23 xn    rp    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1
XMN24 xp    rn    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1

* input pair from the pMOS path, the only one near the lowest threshold
XMN25 xn    rp1   vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1
XMN26 xp    rn1   vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1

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

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
XC1   fp    vss cparasitic c=2f
XC2   fn    vss cparasitic c=2f
XC3   rp    vss cparasitic c=3f
XC4   rn    vss cparasitic c=3f
XC5   rp1   vss cparasitic c=3f
XC6   rn1   vss cparasitic c=3f
XC7   fp1   vss cparasitic c=2f
XC8   fn1   vss cparasitic c=2f
XC9   tn    vss cparasitic c=2f
XC10  tp    vss cparasitic c=2f
XC13  cp    vss cparasitic c=1f
XC14  cn    vss cparasitic c=1f
XC15  cp1   vss cparasitic c=1f
XC16  cn1   vss cparasitic c=1f
XC11  outp  vss cparasitic c=2f
XC12  outn  vss cparasitic c=2f

.ends lovaq_comparator
