* amrx model servo gm: integrator current against V_bq, its capacitance
* ============================================================================
* model_servo_gm.sp  integrator held at the chain's tap current
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "servo_open.inc"

* the transistor chain's own point, so that Newton starts next to this
* deck's point with the integrator held; without it the first point fell to
* the transient fallback at one corner or another
.include "nodeset.inc"

* vint: the integrator voltage at the chain's tap current, from model_servo_dc.sp
.include "point.inc"

.param ipa_ma = 25

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap sense_out sense_out 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p_load bq_n_load 0 vdd amrx_biquad

vbq      vbq      0  0
ebq_p    bq_p     0  vol='v(vcm) + v(vbq)/2'
ebq_n    bq_n     0  vol='v(vcm) - v(vbq)/2'

xservo   vdd 0 ib_servo vcm bq_p bq_n servo_out 0 vdd a1 a2 amrx_servo_open
vint     a2 a1    dc {vint} ac 1
vprobe   tap servo_out  0

.control
set num_threads=1
* a later point of a sweep may take more than the default 50 iterations
option itl2=500
set wr_singlescale
set wr_vecnames

* capacitance across the held integrator
op
ac lin 3 50k 200k
wrdata servo_cap.txt real(i(vint)) imag(i(vint))

* current that the servo drives into a2 and out of a1, swept from V_bq = 0
* out to each end, so each sweep starts at the point of the op above
save i(vint) i(vprobe)
dc vbq 0 1 2m
wrdata servo_int_up.txt i(vint) i(vprobe)
dc vbq 0 -1 -2m
wrdata servo_int_down.txt i(vint) i(vprobe)
.endc
.end
