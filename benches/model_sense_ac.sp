* amrx model sense ac: gain, pole and offset at the chain's point
* ============================================================================
* model_sense_ac.sp  sense amplifier with its tap current at the point
* ============================================================================

.include "header.spice"
.include "cells.spice"

* itap: the tap current that puts sense_out at vcm, from model_sense_dc.sp
.include "point.inc"

.param ipa_ma = 25

* Sparse, the solver with which these points were found
.options sparse

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     dc {ipa_ma*1e-3} ac 1m
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap sense_out sense_out 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p bq_n 0 vdd amrx_biquad
itap     tap      0  {itap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let drop_v = v(amm_p) - v(amm_n)
let out_v = v(sense_out)
let vcm_v = v(vcm)
let inn_v = v(xsense.inn)
let tap_v = v(tap)
print drop_v out_v vcm_v inn_v tap_v

ac dec 40 10k 500meg
let h = v(sense_out) / (v(amm_p) - v(amm_n))
wrdata sense_ac.txt real(h) imag(h)
.endc
.end
