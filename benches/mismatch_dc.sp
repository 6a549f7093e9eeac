* amrx mismatch dc: slicer trip points against the servo's residual
* ============================================================================
* mismatch_dc.sp     one seed: V_bq and the probe at both trips
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/benches/chain.inc"

.param ipa_ma = 25
.csparam trip = {vdd/2}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

* probe in series with the slicer's positive input; down, up, then down at
* 12 mV/us, where the slicer's 14 ns delay costs 0.2 mV. A DC sweep restarted
* from +60 mV found no operating point for some seeds.
xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n slicer_p ib_bias ib_bias 0 vdd amrx_probed
vprobe   slicer_p bq_p  pwl(0 0 5u -60m 15u 60m 25u -60m)
cload    rx_out   0  50f

.control
set num_threads=1

* where Newton fails, a 300 us transient with a 20 us supply ramp lets the
* servo settle
optran 1 1 1 100n 300u 20u
* V_bq from the transient's own operating point, so the op is solved once
save v(rx_out) v(slicer_p) v(bq_p) v(bq_n)
tran 25n 25u 0 25n
let v_bq = v(bq_p)[0] - v(bq_n)[0]
print v_bq
let probe = v(slicer_p) - v(bq_p)
meas tran probe_up find probe when v(rx_out)=$&trip rise=last
meas tran probe_down find probe when v(rx_out)=$&trip fall=last
print probe_up probe_down
.endc
.end
