* amrx model servo dc: tap current against the integrator's voltage
* ============================================================================
* model_servo_dc.sp  integrator held, swept, into the real sense tap
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "servo_open.inc"

.param ipa_ma = 25

* 1 Tohm from every node to ground: without it the held integrator's first
* point fell to the transient fallback at tt, slow and fast in turn
.options rshunt=1e12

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
xservo   vdd 0 ib_servo vcm bq_p bq_n servo_out a1 a2 amrx_servo_open
vint     a2 a1    0
vprobe   tap servo_out  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep walks out from a balanced integrator to +0.8 V and then back
* across to -0.8 V, each point from the one before. A first point at -1.2 V
* at slow, or at 0 V after the sweep to +0.8 V at fast, found no operating
* point and fell to the transient fallback.
save i(vprobe) v(tap) v(sense_out)
dc vint 0 0.8 5m
dc vint 0.8 -0.8 -5m
wrdata servo_tap.txt i(vprobe) v(tap) v(sense_out)
.endc
.end
