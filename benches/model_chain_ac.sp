* amrx model chain ac: the transistor chain's gain at 1 MHz
* ============================================================================
* model_chain_ac.sp  ammeter drop to slicer input as benches/ac.sp, its point
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/spice/amrx.spice"

.param ipa_ma = 25

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3} ac 1m
rpa      amm_p   0  1k

* trims at the default codes, 01 and 01
xdut     vdd 0 amm_p amm_n rx_out 0 vdd 0 vdd amrx
cload    rx_out  0  50f

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames

* the dump comes first, so it holds circuit nodes and no vector of ours
op
wrdata op_nodes.txt all
let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
print v_bq
ac dec 40 10k 100meg
let h = (v(xdut.bq_p) - v(xdut.bq_n)) / (v(amm_p) - v(amm_n))
wrdata chain_ac.txt real(h) imag(h)
.endc
.end
