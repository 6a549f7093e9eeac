* amrx model servo limit: tap current with the integrator at its clamp
* ============================================================================
* model_servo_limit.sp  free integrator, V_bq held past the boost
* ============================================================================

.include "header.spice"
.include "cells.spice"

.param ipa_ma = 25
.param vlimit = 0.3
.csparam vlimit = {vlimit}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap sense_out sense_out 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p_load bq_n_load 0 vdd amrx_biquad

vbq      vbq      0  {vlimit}
ebq_p    bq_p     0  vol='v(vcm) + v(vbq)/2'
ebq_n    bq_n     0  vol='v(vcm) - v(vbq)/2'

xservo   vdd 0 ib_servo vcm bq_p bq_n servo_out 0 vdd amrx_servo
vprobe   tap servo_out  0

.control
set num_threads=1

op
let itap_vbq_pos = i(vprobe)
let vlimit_neg = -vlimit
alter vbq dc = $&vlimit_neg
op
let itap_vbq_neg = i(vprobe)
print op1.itap_vbq_pos itap_vbq_neg
.endc
.end
