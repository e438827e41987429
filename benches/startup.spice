* Lovaq comparator bias start-up
* ============================================================================
* startup.spice : start-up of the slice's self-biased tail currents
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_clock_driver.spice

.param vcm=0.6 vdd=1.2 fsample=250e6
.param vdiff=10m

* start = 0: vdd ramps from 0 V in 1 us. start = 1: vdd is at full value from
* the start and the bias nodes begin in the zero-current state.
.param start=0 ramp=1u

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd    vdd    0 pwl(0 {vdd*start} {ramp} {vdd})
Vss    vss    0 0
Vclk   clk_src 0 pulse(0 {vdd} {0.25/fsample} 100p 100p {0.5/fsample-100p} {1/fsample})
Rclk   clk_src clk_in 200
Xdrive clk_in clk clkb clk_logic vdd vss lovaq_clock_driver

* clock pins of the 14 idle slices, encoder inputs on q and qb
.include slice_loads.spice

* ----------------------------------------------------------------------------
* Input through the 4 kohm sources
* ----------------------------------------------------------------------------
Vinp   srcp 0 {vcm+vdiff/2}
Vinn   srcn 0 {vcm-vdiff/2}
Rinp   srcp inp 4k
Rinn   srcn inn 4k

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
Xdut   inp inn clk clkb q qb vdd vss lovaq_comparator

* Zero-current state: the tails' gates at their rails. With start = 0 the
* supply is 0 V at the first point, so both are 0 V, as the operating point
* would give.
.ic v(xdut.vbn)=0 v(xdut.vbp)={vdd*start}

* ----------------------------------------------------------------------------
* Tail current sense
* ----------------------------------------------------------------------------
* Each tail's terminal voltages are copied onto a replica of the same size,
* so that the replica carries the tail's current without loading the slice.
* The replicas must match the tails of the netlist (XMN3 and XMP13).
Egn    rgn  0   xdut.vbn 0 1
Edn    rdn  0   xdut.tn  0 1
Vsn    rdn  rdn_sense 0
Xtailn rdn_sense rgn vss vss sg13_lv_nmos w=21u l=1u ng=3

Egp    rgp  0   xdut.vbp 0 1
Edp    rdp  0   xdut.tp  0 1
Vsp    vdd  rsp 0
Xtailp rdp  rgp rsp vdd sg13_lv_pmos w=28u l=1u ng=4

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 1.1 us after the ramp (or from the start) leaves room for a settling time
* past the 1 us limit.
* The DC sweep of vdd starts from 0 V, one point from the last, so a bias
* that stays off there ends off. It runs with start = 0, since the initial
* conditions of a start at full vdd hold vbp at vdd, which the sweep's first
* points cannot meet.
* At -40 C every device is off at the sweep's first points, and 1e12 ohm
* from each node to ground lets them converge. It draws 1 pA at 1 V.
.options rshunt=1e12
.csparam tstop={ramp*(1-start)+1.1u}
.csparam vfull={vdd}

.control
save v(vdd) v(clk) i(vsn) i(vsp)
tran 0.1n $&tstop
write startup.raw v(vdd) v(clk) i(vsn) i(vsp)
alterparam start = 0
reset
save v(vdd) i(vsn) i(vsp)
dc Vdd 0 $&vfull 5m
write startup_dc.raw v(vdd) i(vsn) i(vsp)
.endc

.end
