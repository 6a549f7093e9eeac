* amrx noise: input-referred noise at the ammeter, 100 kHz to 4 MHz
* ============================================================================
* noise.sp           input noise from .noise at the swept point
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/spice/amrx.spice"

.param ipa_ma = 25

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3} ac 1
rpa      amm_p   0  1k

* trims at the default codes, 01 and 01
xdut     vdd 0 amm_p amm_n rx_out 0 vdd 0 vdd amrx
cload    rx_out  0  50f

* every node at the PA current, from noise_point.sp
.include "nodeset.inc"

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0

op
let ramm = v(amm_p) / i(vammeter)
print ramm

* referred to the PA current, then to the drop across the ammeter
noise v(xdut.bq_p, xdut.bq_n) ipa dec 40 100k 4meg
setplot noise2
let noise_uv = inoise_total * op1.ramm * 1e6
if op1.ramm > 0.5 and op1.ramm < 2
  print noise_uv
else
  echo noise.sp: the ammeter reads $&op1.ramm ohm, no figure
end

* at the slicer input over the whole band, for the model's noise runs
noise v(xdut.bq_p, xdut.bq_n) ipa dec 20 1k 50meg
setplot noise4
let noise_out_mv = onoise_total * 1e3
print noise_out_mv

* the point must be a DC solution: V_bq holds over a 5 us transient from it
save v(xdut.bq_p) v(xdut.bq_n)
tran 10n 5u
let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
meas tran v_bq_start find v_bq at=0
meas tran v_bq_end avg v_bq from=4u to=5u
let op_drift_mv = abs(v_bq_end - v_bq_start) * 1e3
print op_drift_mv
.endc
.end
