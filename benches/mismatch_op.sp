* amrx mismatch op: the chain's own point for one seed
* ============================================================================
* mismatch_op.sp     one seed: V_bq and every node of the DC point
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/benches/chain.inc"

* the previous seed's point, empty for the first seed of a sample
.include "nodeset.inc"

.param ipa_ma = 25

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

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

* the dump comes first, so it holds circuit nodes and no vector of ours
op
set wr_singlescale
set wr_vecnames
wrdata op_nodes.txt all

let v_bq = v(bq_p) - v(bq_n)
print v_bq
.endc
.end
