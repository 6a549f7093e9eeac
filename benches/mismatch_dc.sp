* amrx mismatch dc: slicer trip points against the servo's residual
* ============================================================================
* mismatch_dc.sp     one seed: the probe at both trips, by a slow ramp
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
* V_bq while it moves: down, up, then down at 4 mV/us, where a 30 ns slicer
* delay costs 0.12 mV
xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n slicer_p ib_bias ib_bias 0 vdd 0 vdd amrx_probed
vprobe   slicer_p bq_p  pwl(0 0 5u -20m 15u 20m 25u -20m)
cload    rx_out   0  50f

.control
set num_threads=1

* a 5 ns step at most: with 25 ns some seeds stopped on a too-small step
* where the slicer switched
save v(rx_out) v(slicer_p) v(bq_p) v(bq_n)
tran 5n 25u 0 5n
let v_bq = v(bq_p)[0] - v(bq_n)[0]
print v_bq
let probe = v(slicer_p) - v(bq_p)
meas tran probe_up find probe when v(rx_out)=$&trip rise=last
meas tran probe_down find probe when v(rx_out)=$&trip fall=last
print probe_up probe_down
.endc
.end
