* amrx model biquad: gain, f0, Q, offset and clip with its loads
* ============================================================================
* model_biquad.sp    biquad driven at sense_out, servo and slicer as loads
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "servo_open.inc"

* the transistor chain's own point, so that Newton starts next to this
* deck's point with the integrator held; without it the first point fell to
* the transient fallback at one corner or another
.include "nodeset.inc"

* vint and vtap: the servo's integrator and tap at the chain's point
.include "point.inc"

* Sparse, the solver with which these points were found
.options sparse

vdd      vdd      0  {vdd}
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xload    ib_sense ib_sense 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8

* sense_out from the bench, set to vcm below
vin      sense_out 0  dc 0.6 ac 1
xbiquad  vdd 0 ib_biquad vcm sense_out vcm bq_p bq_n 0 vdd amrx_biquad

* loads: the servo with its integrator held at the point, the slicer
xservo   vdd 0 ib_servo vcm bq_p bq_n servo_out 0 vdd a1 a2 amrx_servo_open
vint     a2 a1    {vint}
vtap     servo_out 0  {vtap}
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out   0  50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vcm_v = v(vcm)
alter vin dc = $&vcm_v
op
let v_bq = v(bq_p) - v(bq_n)
print op1.vcm_v v_bq

ac dec 40 10k 200meg
let h = (v(bq_p) - v(bq_n)) / v(sense_out)
wrdata biquad_ac.txt real(h) imag(h)

* DC transfer out to both clip levels, each sweep from vcm: a sweep that
* started at vcm - 0.4 V met no operating point at slow
* (variables, as a vector is out of sight once the next plot is made)
let low = op1.vcm_v - 0.4
let high = op1.vcm_v + 0.4
set vin_mid = $&op1.vcm_v
set vin_low = $&low
set vin_high = $&high
dc vin $vin_mid $vin_high 2m
let v_bq = v(bq_p) - v(bq_n)
wrdata biquad_dc_up.txt v_bq
dc vin $vin_mid $vin_low -2m
let v_bq = v(bq_p) - v(bq_n)
wrdata biquad_dc_down.txt v_bq
.endc
.end
