* amrx model servo dc: tap current against the integrator's voltage
* ============================================================================
* model_servo_dc.sp  integrator held, swept, into the real sense tap
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "servo_open.inc"

* the transistor chain's own point, so that Newton starts next to this
* deck's point with the integrator held; without it the first point fell to
* the transient fallback at one corner or another
.include "nodeset.inc"

* vint_start: the chain's integrator voltage
.include "point.inc"
.csparam vint_start = {vint_start}

.param ipa_ma = 25

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap sense_out sense_out 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p_load bq_n_load 0 vdd amrx_biquad

* V_bq from the bench around vcm, as the biquad's CMFB holds it
vbq      vbq      0  0
ebq_p    bq_p     0  vol='v(vcm) + v(vbq)/2'
ebq_n    bq_n     0  vol='v(vcm) - v(vbq)/2'

* integrator voltage a2 - a1 held by the bench; its CMFB still sets the mean
xservo   vdd 0 ib_servo vcm bq_p bq_n servo_out 0 vdd a1 a2 amrx_servo_open
vint     a2 a1    {vint_start}
vprobe   tap servo_out  0

.control
set num_threads=1
* Gmin stepping in steps of 2 rather than 10: with the degenerated output
* mirror the first point of the falling sweep at slow fell to the transient
* fallback with the coarser steps.
option gminfactor=2
* A later point of a sweep may take more than the default 50 iterations: with
* the merged extraction of the sense amplifier one point at slow and -20 C
* fell to the transient fallback without it.
option itl2=500
set wr_singlescale
set wr_vecnames

* Two sweeps out from the chain's point, 0.25 V each way, which covers the
* tap currents near the point. The first point of each starts from the
* chain's nodeset. Sweeps that started elsewhere (-1.2 V at slow, +0.8 V
* after a first sweep), or that ran on to the tap's limit at -0.64 V at
* slow, met points with no operating point and the transient fallback.
let vint_high = vint_start + 0.25
let vint_low = vint_start - 0.25
save i(vprobe) v(tap) v(sense_out)
dc vint $&vint_start $&vint_high 2.5m
wrdata servo_tap_up.txt i(vprobe) v(tap) v(sense_out)
dc vint $&vint_start $&vint_low -2.5m
wrdata servo_tap_down.txt i(vprobe) v(tap) v(sense_out)
.endc
.end
