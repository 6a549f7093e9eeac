* amrx mismatch dc: slicer trip points against the servo's residual
* ============================================================================
* mismatch_dc.sp     one seed: the probe at both trips, by dc sweeps
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/benches/chain.inc"

* this seed's own point from mismatch_op.sp
.include "nodeset.inc"

.param ipa_ma = 25
.csparam trip = {vdd/2}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

* probe in series with the slicer's positive input only, so the servo holds
* V_bq while it moves; swept up from below both trips, then down from above
xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n slicer_p ib_bias ib_bias 0 vdd 0 vdd amrx_probed
vprobe   slicer_p bq_p  dc -10m
cload    rx_out   0  50f

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0
* 1 Tohm from every node to ground: without it the string nodes of the
* merged sense amplifier made the matrix singular in some points
* (doc/notes/amrx_sense_merged_extraction.rst); 1 pA at 1 V is far below
* every bias current
option rshunt=1e12

save v(rx_out) v(bq_p) v(bq_n)
op
let v_bq = v(bq_p) - v(bq_n)
print v_bq

* each sweep point starts from the one before, so the slicer keeps its state
* up to the fold; 0.1 mV steps. Newton needs more than the default 50
* iterations to cross the fold: seed 21 stopped there with itl2 at 50.
* The 40 seeds trip within 3.5 mV of zero; a trip beyond 10 mV fails its meas.
* reltol 1e-3 after the point halves the Newton iterations near the fold and
* left the trips of seeds 1, 5, 13, 19, 21, 24, 29, 31 and 34 unchanged
option itl2=400 reltol=1e-3
dc vprobe -10m 10m 0.1m
meas dc probe_up when v(rx_out)=$&trip rise=1
dc vprobe 10m -10m -0.1m
meas dc probe_down when v(rx_out)=$&trip fall=1
.endc
.end
