* amrx ac: ammeter drop to slicer input
* ============================================================================
* ac.sp              passband gain, corners and 80 MHz attenuation
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/spice/amrx.spice"

.param ipa_ma    = 25
.param gain_code = 1

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3} ac 1m
rpa      amm_p   0  1k

xdut     vdd 0 amm_p amm_n rx_out gain_trim1 gain_trim0 0 vdd amrx
cload    rx_out  0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

* every node at the PA current and gain code, from chain_point.sp
.include "nodeset.inc"

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0

op
ac dec 40 1k 200meg
let h = (v(xdut.bq_p) - v(xdut.bq_n)) / (v(amm_p) - v(amm_n))
meas ac gain_db find vdb(h) at=1meg
meas ac gain_80m_db find vdb(h) at=80meg
let corner_db = gain_db - 3
meas ac f_lower when vdb(h)=$&corner_db rise=1
meas ac f_upper when vdb(h)=$&corner_db fall=1
let f_lower_khz = f_lower / 1e3
let f_upper_mhz = f_upper / 1e6
let atten_80m_db = gain_db - gain_80m_db
print gain_db f_lower_khz f_upper_mhz atten_80m_db

* gain record for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata gain.txt vdb(h)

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
