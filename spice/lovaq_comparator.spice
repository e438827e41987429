* ============================================================================
* lovaq_comparator.spice : three-stage comparator, always-conducting inputs
* ============================================================================

.subckt lovaq_comparator inp inn clk clkb q qb vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Threshold reference, about 2.8 uA a branch at tt and 2.3 uA at ss_cold.
* Long devices, so that the tails copy it with little drain dependence.
XMB1  vref  vbn   vss   vss sg13_lv_nmos  w=2u    l=1u    ng=1
XMB2  vbp   vref  vbn   vss sg13_lv_nmos  w=4u    l=0.5u  ng=1
XMB3  vbp   vbp   vdd   vdd sg13_lv_pmos  w=2u    l=1u    ng=1
XMB4  vref  vbp   vdd   vdd sg13_lv_pmos  w=2u    l=1u    ng=1
* rhigh falls with temperature as the threshold does, so the current holds
XRB   vbn   vss   vss   rhigh             w=0.5u  l=34u

* Start-up. XMS1 is a weak pull-up of under 1 uA, and XMS2 holds start low
* once vbn has risen, so that XMS3 is off in operation.
XMS1  start vss   vdd   vdd sg13_lv_pmos  w=0.15u l=10u   ng=1
XMS2  start vbn   vss   vss sg13_lv_nmos  w=1u    l=0.5u  ng=1
XMS3  vbp   start vbn   vss sg13_lv_nmos  w=0.5u  l=0.5u  ng=1

* Restore levels. Each replica copies a second-stage device and its enable,
* sized so that the second stage starts near 1.4 uA and the pMOS path's
* latch pair near 1 uA.
XMR1  vrp   vrp   vrs   vdd sg13_lv_pmos  w=1.5u  l=0.2u  ng=1
XMR2  vrs   vss   vdd   vdd sg13_lv_pmos  w=1.5u  l=0.13u ng=1
XMR3  vrp   vbn   vss   vss sg13_lv_nmos  w=0.5u  l=1u    ng=1
XMR4  vrn   vrn   vrt   vss sg13_lv_nmos  w=1.5u  l=0.2u  ng=1
XMR5  vrt   vdd   vss   vss sg13_lv_nmos  w=1.5u  l=0.13u ng=1
XMR6  vrn   vbp   vdd   vdd sg13_lv_pmos  w=0.5u  l=1u    ng=1
* 37 fF each, to hold the levels against the restore switches' charge
XCR1  vrp   vdd   cap_cmim w=5u l=5u
XCR2  vrn   vss   cap_cmim w=5u l=5u

* ----------------------------------------------------------------------------
* nMOS preamplifier
* ----------------------------------------------------------------------------
* 10 um2 a device for 1.2 mV of threshold sigma. Long rather than wide, so
* that the common source sits low enough at 0.8625 V and ss_hot for the
* devices to stay saturated under the cascodes.
XMN1  dp    inp   tn    vss sg13_lv_nmos  w=10u   l=1u    ng=2
XMN2  dn    inn   tn    vss sg13_lv_nmos  w=10u   l=1u    ng=2
* tail, 10.5 times XMB1 (about 34 uA at tt)
XMN3  tn    vbn   vss   vss sg13_lv_nmos  w=21u   l=1u    ng=3
* Cascodes, wide for a low gate-source voltage, which leaves the input
* devices 50 to 80 mV more drain voltage at 0.8625 V and ss_hot
XMN4  fp    vdd   dp    vss sg13_lv_nmos  w=12u   l=0.13u ng=3
XMN5  fn    vdd   dn    vss sg13_lv_nmos  w=12u   l=0.13u ng=3

* precharge and early reset, each carrying the side's current in reset
XMP1  fp    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP2  fn    clk   vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP3  fp    ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1
XMP4  fn    ndone vdd   vdd sg13_lv_pmos  w=1u    l=0.13u ng=1

* level shifters, 38 fF against about 15 fF on the far plate
XCS1  fp    fps   cap_cmim w=5u l=5u
XCS2  fn    fns   cap_cmim w=5u l=5u
XMP5  fps   clk   vrp   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP6  fns   clk   vrp   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* Clamps, gated by the shifted node, so that they take over the side's
* current once fp has fallen about 0.35 V, whatever the corner. A diode
* from vdd would stop fp a threshold below vdd, under the cascode's source.
XMP7  fp    fps   vdd   vdd sg13_lv_pmos  w=0.6u  l=0.3u  ng=1
XMP8  fn    fns   vdd   vdd sg13_lv_pmos  w=0.6u  l=0.3u  ng=1

* ----------------------------------------------------------------------------
* pMOS preamplifier
* ----------------------------------------------------------------------------
* 6 um2 a device for 0.9 mV of threshold sigma, wide for gain at 0.3375 V
XMP11 ep    inn   tp    vdd sg13_lv_pmos  w=12u   l=0.5u  ng=4
XMP12 en    inp   tp    vdd sg13_lv_pmos  w=12u   l=0.5u  ng=4
* tail, 14 times XMB3, the current that the lowest threshold needs
XMP13 tp    vbp   vdd   vdd sg13_lv_pmos  w=28u   l=1u    ng=4
* cascodes, narrow to keep the load on rp1 and rn1 small
XMP14 rp1   vss   ep    vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP15 rn1   vss   en    vdd sg13_lv_pmos  w=4u    l=0.13u ng=1

* pre-discharge and early reset
XMN11 rp1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN12 rn1   clkb  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN13 rp1   done  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN14 rn1   done  vss   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* level shifters, 97 fF, since the far plate also drives the latch pair
XCS3  rp1   rp1s  cap_cmim w=8u l=8u
XCS4  rn1   rn1s  cap_cmim w=8u l=8u
XMN15 rp1s  clkb  vrn   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XMN16 rn1s  clkb  vrn   vss sg13_lv_nmos  w=0.5u  l=0.13u ng=1

* clamps, long and weak, because rp1 keeps 0.25 V below its cascode source
XMN17 rp1   rp1s  vss   vss sg13_lv_nmos  w=0.5u  l=2u    ng=1
XMN18 rn1   rn1s  vss   vss sg13_lv_nmos  w=0.5u  l=2u    ng=1

* ----------------------------------------------------------------------------
* Second stages
* ----------------------------------------------------------------------------
* nMOS path, 0.8 um2 a device, since its threshold reaches the input
* divided by a gain of only about 2.7 at 0.8625 V
XMP21 rp    fps   sp    vdd sg13_lv_pmos  w=4u    l=0.2u  ng=1
XMP22 rn    fns   sn    vdd sg13_lv_pmos  w=4u    l=0.2u  ng=1
XMP23 sp    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
XMP24 sn    clkb  vdd   vdd sg13_lv_pmos  w=4u    l=0.13u ng=1
* resets, 1 um to clear rp before the latch reset pulls through it
XMN21 rp    clkb  vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1
XMN22 rn    clkb  vss   vss sg13_lv_nmos  w=1u    l=0.13u ng=1

* pMOS path, small, because fp1 and fn1 drive only the extra paths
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
* long for matching
XMN31 outn  outp  xn    vss sg13_lv_nmos  w=3u    l=0.26u ng=1
XMN32 outp  outn  xp    vss sg13_lv_nmos  w=3u    l=0.26u ng=1

* input pair from the nMOS path, driven rail to rail
XMN33 xn    rp    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1
XMN34 xp    rn    vss   vss sg13_lv_nmos  w=4u    l=0.2u  ng=1

* Input pair from the pMOS path, 2 um2 a device, because its threshold
* reaches the input divided by a gain of only about 2.6 at 0.3375 V.
XMN35 xn    rp1s  xf    vss sg13_lv_nmos  w=4u    l=0.5u  ng=1
XMN36 xp    rn1s  xf    vss sg13_lv_nmos  w=4u    l=0.5u  ng=1
* Foot, off in reset, since rp1s and rn1s rest where the pair conducts
XMN37 xf    clk   vss   vss sg13_lv_nmos  w=8u    l=0.13u ng=2

* extra regeneration paths, narrow, as they mostly pull both outputs
XMN38 outn  rp1s  ea    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN39 ea    fp1   xf    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN40 outp  rn1s  eb    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMN41 eb    fn1   xf    vss sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* resets, minimum width
XMP33 outn  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1
XMP34 outp  clk   vdd   vdd sg13_lv_pmos  w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Decision and early reset
* ----------------------------------------------------------------------------
* first inverters, small to keep the latch outputs light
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
* Set from the falling latch output and reset from the first inverter of
* the other side, sized for three gate inputs and a wire
XMP61 q     outn  vdd   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1
XMN61 q     bp    vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1
XMP62 qb    outp  vdd   vdd sg13_lv_pmos  w=3u    l=0.13u ng=1
XMN62 qb    bn    vss   vss sg13_lv_nmos  w=2u    l=0.13u ng=1

* keepers, weak enough for the drivers above to overpower
XMP65 q     qb    vdd   vdd sg13_lv_pmos  w=0.15u l=0.5u  ng=1
XMN65 q     qb    vss   vss sg13_lv_nmos  w=0.15u l=0.5u  ng=1
XMP66 qb    q     vdd   vdd sg13_lv_pmos  w=0.15u l=0.5u  ng=1
XMN66 qb    q     vss   vss sg13_lv_nmos  w=0.15u l=0.5u  ng=1

.ends lovaq_comparator
