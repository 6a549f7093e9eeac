* amrx servo boost: boost current against the biquad output, servo alone
* ============================================================================
* servo_boost.sp     slew-boost onset with the integrator held
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "servo_boost.inc"

* sweep: 0 writes the point, 1 sweeps from it; nodeset.inc holds that point
.include "mode.inc"
.include "nodeset.inc"
.csparam sweep = {sweep}

* vtap: the tap's level at 25 mA and tt; rtap: Rf2 to the sense output
.param vtap = 0.4
.param rtap = 4.75k
.param rsource = 20k

vdd      vdd      0  {vdd}
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias

* the other bias outputs into their blocks' reference diodes
xload1   ib_sense  ib_sense  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload2   ib_biquad ib_biquad 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload3   ib_slicer ib_slicer 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8

* V_bq around vcm, as the biquad's CMFB holds it, through its output resistance
vbq      vbq      0  0
esrc_p   src_p    0  vol='v(vcm) + v(vbq)/2'
esrc_n   src_n    0  vol='v(vcm) - v(vbq)/2'
rsrc_p   src_p    bq_p  {rsource}
rsrc_n   src_n    bq_n  {rsource}

* Integrator held at zero, so the linear path and the anti-windup stay put.
* Each boost switch drives its integrator node through a 0 V probe; a
* positive probe current is the boost at work (push into, pull out of).
* Gain code 01 on the servo's trim pins, as in the chain benches.
xservo   vdd 0 ib_servo vcm bq_p bq_n out 0 vdd a1 a2 push1 pull1 push2 pull2 amrx_servo_boost
vint     a2 a1    0
vpush1   push1 a2  0
vpull1   a1 pull1  0
vpush2   push2 a1  0
vpull2   a2 pull2  0

* tap as its Thevenin source
vtapsrc  tapsrc   0  {vtap}
rtapsrc  tapsrc   out {rtap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run
optran 1 1 1 0 1n 0

* The sweep starts from the op command's point. Its own first point failed
* at some slow mismatch seeds, where op found the point by gmin stepping.
if sweep = 0
  op
  wrdata op_nodes.txt all
else
  save i(vpush1) i(vpull1) i(vpush2) i(vpull2)
  dc vbq 0 0.6 1m
  wrdata boost_up.txt i(vpush1) i(vpull1) i(vpush2) i(vpull2)
  dc vbq 0 -0.6 -1m
  wrdata boost_down.txt i(vpush1) i(vpull1) i(vpush2) i(vpull2)
end
.endc
.end
