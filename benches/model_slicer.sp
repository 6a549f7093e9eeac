* amrx model slicer: trip points by DC sweeps, delay on data-like edges
* ============================================================================
* model_slicer.sp    slicer alone on the real bias, 50 fF
* ============================================================================

.include "header.spice"
.include "cells.spice"

vdd      vdd      0  {vdd}
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias

* the other bias outputs into their blocks' reference diodes
xload1   ib_sense  ib_sense  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload2   ib_biquad ib_biquad 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload3   ib_servo  ib_servo  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8

* V_bq around vcm: swept in .dc; in the transient, edges of -25 to +25 mV
* in 40 ns, as a 0.5 mV step gives at the slicer
vd       vd       0  dc 0 pwl(0 -25m 200n -25m 240n 25m 600n 25m 640n -25m 1u -25m)
ein_p    in_p     0  vol='v(vcm) + v(vd)/2'
ein_n    in_n     0  vol='v(vcm) - v(vd)/2'

xdut     vdd 0 ib_slicer in_p in_n rx_out amrx_slicer
cload    rx_out   0  50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* up, then down; each point starts from the one before, so the state holds
* through the hysteresis band
dc vd -30m 30m 0.05m
wrdata slicer_up.txt v(rx_out)
dc vd 30m -30m -0.05m
wrdata slicer_down.txt v(rx_out)

save v(vd) v(rx_out)
tran 0.1n 1u 0 0.1n
wrdata slicer_tran.txt v(vd) v(rx_out)
.endc
.end
