* amrx model sense dc: sense amplifier output against the tap current
* ============================================================================
* model_sense_dc.sp  tap current sweep through the output's whole range
* ============================================================================

.include "header.spice"
.include "cells.spice"

.param ipa_ma = 25

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

* real bias, the biquad as the output's load, trims at 01
xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap sense_out sense_out 0 vdd amrx_sense
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p bq_n 0 vdd amrx_biquad

* servo replaced by a swept sink at the tap
itap     tap      0  0

.control
set num_threads=1
* A point near the output's limit may take more than the default 50
* iterations: with the merged extraction of the sense amplifier, a point of
* this sweep at slow and -20 C fell to ngspice's transient fallback without it.
option itl2=500

save v(sense_out) v(vcm) v(amm_p) v(tap) v(xsense.inn)
dc itap -250u 300u 2.5u
set wr_singlescale
set wr_vecnames
wrdata sense_dc.txt v(sense_out) v(vcm) v(amm_p) v(tap) v(xsense.inn)
.endc
.end
