* ============================================================================
* lovaq_comparator.spice : three-stage comparator, always-conducting inputs
* ============================================================================

.subckt lovaq_comparator inp inn clk clkb q qb vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* threshold reference, 4 uA a branch
XMB1  vref  vbn   vss   vss sg13_lv_nmos  w=2u    l=1u    ng=1
XMB2  vbp   vref  vbn   vss sg13_lv_nmos  w=4u    l=0.5u  ng=1
XMB3  vbp   vbp   vdd   vdd sg13_lv_pmos  w=2u    l=1u    ng=1
XMB4  vref  vbp   vdd   vdd sg13_lv_pmos  w=2u    l=1u    ng=1
* 100 kohm, whose negative temperature coefficient offsets the threshold's
XRB   vbn   vss   vss   rhigh             w=0.5u  l=34u

* start-up, off once vbn has risen
XMS1  start vss   vdd   vdd sg13_lv_pmos  w=0.15u l=10u   ng=1
XMS2  start vbn   vss   vss sg13_lv_nmos  w=1u    l=0.5u  ng=1
XMS3  vbp   start vbn   vss sg13_lv_nmos  w=0.5u  l=0.5u  ng=1

* restore levels, 1 uA each, with replicas of the enables
XMR1  vrp   vrp   vrs   vdd sg13_lv_pmos  w=1.5u  l=0.2u  ng=1
XMR2  vrs   vss   vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMR3  vrp   vbn   vss   vss sg13_lv_nmos  w=0.5u  l=1u    ng=1
XMR4  vrn   vrn   vrt   vss sg13_lv_nmos  w=1.5u  l=0.2u  ng=1
XMR5  vrt   vdd   vss   vss sg13_lv_nmos  w=1.5u  l=0.13u ng=1
XMR6  vrn   vbp   vdd   vdd sg13_lv_pmos  w=0.5u  l=1u    ng=1
XCR1  vrp   vdd   cap_cmim w=5u l=5u
XCR2  vrn   vss   cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* nMOS preamplifier
* ----------------------------------------------------------------------------
XMN1  dp    inp   tn    vss sg13_lv_nmos  w=20u   l=0.5u  ng=4
XMN2  dn    inn   tn    vss sg13_lv_nmos  w=20u   l=0.5u  ng=4
XMN3  tn    vbn   vss   vss sg13_lv_nmos  w=18u   l=1u    ng=3
XMN4  fp    vdd   dp    vss sg13_lv_nmos  w=8u    l=0.13u ng=2
XMN5  fn    vdd   dn    vss sg13_lv_nmos  w=8u    l=0.13u ng=2

* precharge and early reset
XMP1  fp    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP3  fp    ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP4  fn    ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1

* level shifters, far plates restored to vrp in reset
XCS1  fp    fps   cap_cmim w=5u l=5u
XCS2  fn    fns   cap_cmim w=5u l=5u
XMP5  fps   clk   vrp   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP6  fns   clk   vrp   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* clamps
XMP7  fp    fps   vdd   vdd sg13_lv_pmos  w=0.3u  l=0.5u  ng=1
XMP8  fn    fns   vdd   vdd sg13_lv_pmos  w=0.3u  l=0.5u  ng=1

* ----------------------------------------------------------------------------
* pMOS preamplifier
* ----------------------------------------------------------------------------
XMP11 ep    inn   tp    vdd sg13_lv_pmos  w=8u    l=0.5u  ng=4
XMP12 en    inp   tp    vdd sg13_lv_pmos  w=8u    l=0.5u  ng=4
XMP13 tp    vbp   vdd   vdd sg13_lv_pmos  w=20u   l=1u    ng=4
XMP14 rp1   vss   ep    vdd sg13_lv_pmos  w=8u    l=0.13u ng=2
XMP15 rn1   vss   en    vdd sg13_lv_pmos  w=8u    l=0.13u ng=2

* pre-discharge and early reset
XMN11 rp1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN12 rn1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN13 rp1   done  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN14 rn1   done  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* level shifters, far plates restored to vrn in reset
XCS3  rp1   rp1s  cap_cmim w=8u l=8u
XCS4  rn1   rn1s  cap_cmim w=8u l=8u
XMN15 rp1s  clkb  vrn   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN16 rn1s  clkb  vrn   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* clamps
XMN17 rp1   rp1s  vss   vss sg13_lv_nmos  w=0.3u  l=0.5u  ng=1
XMN18 rn1   rn1s  vss   vss sg13_lv_nmos  w=0.3u  l=0.5u  ng=1

* ----------------------------------------------------------------------------
* Second stages
* ----------------------------------------------------------------------------
XMP21 rp    fps   sp    vdd sg13_lv_pmos  w=3u    l=0.2u  ng=1
XMP22 rn    fns   sn    vdd sg13_lv_pmos  w=3u    l=0.2u  ng=1
XMP23 sp    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP24 sn    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMN21 rp    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN22 rn    clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

XMN23 fp1   rp1s  sp1   vss sg13_lv_nmos  w=1u    l=0.2u  ng=1
XMN24 fn1   rn1s  sn1   vss sg13_lv_nmos  w=1u    l=0.2u  ng=1
XMN25 sp1   clk   vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN26 sn1   clk   vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMP25 fp1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP26 fn1   clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
XMP31 outn  outp  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMP32 outp  outn  vdd   vdd sg13_lv_pmos  w=2u    l=0.13u ng=1
XMN31 outn  outp  xn    vss sg13_lv_nmos  w=3u    l=0.26u ng=1
XMN32 outp  outn  xp    vss sg13_lv_nmos  w=3u    l=0.26u ng=1

* input pair from the nMOS path
XMN33 xn    rp    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1
XMN34 xp    rn    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1

* input pair from the pMOS path
XMN35 xn    rp1s  vss   vss sg13_lv_nmos  w=3u    l=0.2u  ng=1
XMN36 xp    rn1s  vss   vss sg13_lv_nmos  w=3u    l=0.2u  ng=1

* extra regeneration paths
XMN38 outn  rp1s  ea    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN39 ea    fp1   vss   vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN40 outp  rn1s  eb    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN41 eb    fn1   vss   vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* resets
XMP33 outn  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP34 outp  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP35 xn    clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP36 xp    clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Decision and early reset
* ----------------------------------------------------------------------------
XMP51 bn    outn  vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMN51 bn    outn  vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMP52 bp    outp  vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMN52 bp    outp  vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1

* ndone = nor(bn, bp), each series stack split in two with the order swapped
XMP53 nor1  bn    vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP54 ndone bp    nor1  vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP55 nor2  bp    vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP56 ndone bn    nor2  vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMN53 ndone bn    vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN54 ndone bp    vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMP57 done  ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMN55 done  ndone vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR output latch
* ----------------------------------------------------------------------------
XMP61 q     outn  vdd   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1
XMN61 q     bp    vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMP62 qb    outp  vdd   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1
XMN62 qb    bn    vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1

* keepers
XMP65 q     qb    vdd   vdd sg13_lv_pmos  w=0.15u l=0.5u  ng=1
XMN65 q     qb    vss   vss sg13_lv_nmos  w=0.15u l=0.5u  ng=1
XMP66 qb    q     vdd   vdd sg13_lv_pmos  w=0.15u l=0.5u  ng=1
XMN66 qb    q     vss   vss sg13_lv_nmos  w=0.15u l=0.5u  ng=1

.ends lovaq_comparator
