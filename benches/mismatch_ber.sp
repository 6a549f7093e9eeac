* amrx mismatch ber: one PRBS-7 sequence at the worst seed
* ============================================================================
* mismatch_ber.sp    ber transient on the probed chain, probe at 0 V
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/benches/chain.inc"
.include "$ROOT/benches/pa.inc"
.include "$ROOT/build/stim/ber.inc"

* this seed's own point from mismatch_op.sp
.include "nodeset.inc"

.param ipa_ma  = 25
.param step_mv = 0.5
.csparam step_mv = {step_mv}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0

vlevel   level    0  {ipa_ma}
vripple  ripple   0  1
vscale   scale    0  0.5m
xpa      amm_p 0 level pattern scale ripple pa

xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n slicer_p ib_bias ib_bias 0 vdd 0 vdd amrx_probed
vprobe   slicer_p bq_p  0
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

op
let v_bq = v(bq_p) - v(bq_n)
let ramm = v(amm_p) / i(vammeter)
let step_a = step_mv * 1e-3 / ramm

* no record, so no figure, where the ammeter reads wrong
if ramm > 0.5 and ramm < 2
  set ammeter_ok
end
alter vscale dc = step_a
let step_applied_mv = step_a * ramm * 1e3
print v_bq ramm step_applied_mv

save v(rx_out) v(bq_p) v(bq_n) v(pattern)
* 2 ns steps at reltol 1e-3 once the point is found: on 12 us of the ber
* record this moved V_bq at the sampling instants by at most 0.8 mV against
* 0.5 ns at 1e-4, and ran 3.4 times faster
option reltol=1e-3
tran 0.5n 66.8u 0 2n
if $?ammeter_ok
  wrdata rx_out.txt v(rx_out)
  set wr_singlescale
  set wr_vecnames
  wrdata slicer_in.txt v(bq_p)-v(bq_n) v(pattern)
end
.endc
.end
