* amrx chain point: the chain's DC point at the PA current, by continuation
* ============================================================================
* chain_point.sp     chain's point at ipa_ma, swept from 25 mA
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "$ROOT/spice/amrx.spice"

.param ipa_ma    = 25
.param gain_code = 1
.csparam ipa_a = {ipa_ma*1e-3}

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc 25m
rpa      amm_p   0  1k

* fc trim at its default code, 01
xdut     vdd 0 amm_p amm_n rx_out gain_trim1 gain_trim0 0 vdd amrx
cload    rx_out  0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

* Newton's start at the servo's null, where the sense output sits at vcm
.nodeset v(xdut.sense_out)={vdd/2}

* Newton's start on the servo's tap, which the feedback string holds at a
* fixed multiple of the ammeter drop whatever the servo's current: string
* units from amm_n to the code's servo tap over those to its inverting input
* (55/4 at code 01). The drop at 25 mA comes from the ammeter's geometry in
* the top level and the kit's rsil model (sheet resistance of the corner,
* 4.5 ohm um at each end, 3100 ppm/K); chain_point.py sets temp_factor from
* the header's temperature.
.param tap_ratio     = {gain_code == 0 ? 165/17 : gain_code == 1 ? 55/4 : gain_code == 2 ? 240/17 : 11}
.param temp_factor   = 1
.param ramm_estimate = {(rsh_rsil*1.57/20.01 + 2*4.5/20) * temp_factor}
.nodeset v(xdut.tap)={tap_ratio * 25m * ramm_estimate}

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0
* Gmin stepping in steps of 2 rather than 10: with the coarser steps the
* point at 25 mA was lost at slow and 27 C with the 5x output mirror tried
* for the noise (amrx_servo_output_noise.rst).
option gminfactor=2

* The sweep's first point at 25 mA is solved from scratch and each later one
* from the point before, as in the servo_range bench. A point may take more
* than the default 50 iterations where the integrator moves quickly.
* Steps of 1 mA: at fast, code 10 and 35 mA they reached the point of 0.25 mA
* steps within 5 uV on every node in a fifth of the time.
option itl2=500
let step = 1m
if ipa_a < 25m
  let step = -1m
end
save all
dc ipa 25m $&ipa_a $&step

* the dump comes first, so it holds circuit nodes and no vector of ours
set wr_singlescale
set wr_vecnames
wrdata point_nodes.txt all
.endc
.end
