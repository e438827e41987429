* Lovaq comparator input offset by bisection
* ============================================================================
* offset.spice : input-referred offset of one mismatch sample
* ============================================================================

.include ../spice/lovaq_comparator.spice
.include ../spice/lovaq_clock_driver.spice

.param vcm=0.6 vdd=1.2 fsample=250e6
.param vdiff=0

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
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

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* Each step is one decision from a settled input. q is read late in the
* following reset phase, which the SR latch holds through, so that a slow
* decision close to the offset is still resolved when it is read. Both
* bracket ends are run first, then nine halvings take the +-25.6 mV bracket
* down to 0.1 mV. Every step's input and q go to offset.raw, from which the
* offset is taken and checked. The bracket is centred half a step above
* zero, so that no trial falls at exactly zero input, where a slice without
* mismatch never decides.
* The search steps by 0.1 mV, which the default relative tolerance of 1e-3
* does not resolve at a 0.6 V input, so this bench alone runs at 1e-4.
.options reltol=1e-4
.csparam tstop={1.2/fsample}

.control
setplot const
let bisect_vdiff = vector(11)
let bisect_q     = vector(11)
let bisect_vdd   = vector(11)
let bracket_low  = -25.55m
let bracket_high = 25.65m
let step = 0

repeat 11
  setplot const
  let step_vdiff = (bracket_low + bracket_high) / 2
  if step = 0
    let step_vdiff = bracket_low
  end
  if step = 1
    let step_vdiff = bracket_high
  end
  alterparam vdiff = $&step_vdiff
  reset
  save v(q) v(vdd)
  tran 5p $&tstop
  let q_end = v(q)[length(v(q)) - 1]
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  set q_text = "$&q_end"
  set vdd_text = "$&vdd_end"
  destroy all

  setplot const
  let bisect_vdiff[step] = step_vdiff
  let bisect_q[step] = $q_text
  let bisect_vdd[step] = $vdd_text
  if step > 1
    if $q_text > $vdd_text / 2
      let bracket_high = step_vdiff
    else
      let bracket_low = step_vdiff
    end
  end
  let step = step + 1
end

setplot const
if bisect_q[0] > bisect_vdd[0] / 2
  echo "error: offset bisection, q is high at the lower bracket end"
end
if bisect_q[1] < bisect_vdd[1] / 2
  echo "error: offset bisection, q is low at the upper bracket end"
end

setplot new
let bisect_vdiff = const.bisect_vdiff
let bisect_q     = const.bisect_q
let bisect_vdd   = const.bisect_vdd
write offset.raw bisect_vdiff bisect_q bisect_vdd
.endc

.end
