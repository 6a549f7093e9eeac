* amrx model slicer dc: trip points of one mismatch seed
* ============================================================================
* model_slicer_dc.sp  slicer alone on the real bias, DC sweeps up and down
* ============================================================================

.include "header.spice"
.include "cells.spice"

vdd      vdd      0  {vdd}
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias

* the other bias outputs into their blocks' reference diodes
xload1   ib_sense  ib_sense  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload2   ib_biquad ib_biquad 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload3   ib_servo  ib_servo  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8

vd       vd       0  0
ein_p    in_p     0  vol='v(vcm) + v(vd)/2'
ein_n    in_n     0  vol='v(vcm) - v(vd)/2'

xdut     vdd 0 ib_slicer in_p in_n rx_out amrx_slicer
cload    rx_out   0  50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each point starts from the one before, so the state holds through the
* hysteresis band. Newton needs more than the default 50 iterations to
* cross the fold at some seeds (see the mismatch bench's DC deck).
option itl2=400
dc vd -8m 8m 0.05m
wrdata slicer_up.txt v(rx_out)
dc vd 8m -8m -0.05m
wrdata slicer_down.txt v(rx_out)
.endc
.end
