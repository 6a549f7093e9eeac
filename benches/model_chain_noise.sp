* amrx model chain noise: density at the slicer input, 1 kHz to 50 MHz
* ============================================================================
* model_chain_noise.sp  .noise of V_bq as benches/noise.sp, spectrum written
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/spice/amrx.spice"

.param ipa_ma = 25

* KLU breaks .noise
.options sparse

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3} ac 1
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

op
noise v(xdut.bq_p, xdut.bq_n) ipa dec 20 1k 50meg
let noise_out_mv = onoise_total * 1e3
print noise_out_mv
setplot previous
wrdata chain_noise.txt onoise_spectrum
.endc
.end
