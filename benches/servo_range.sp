* amrx servo_range: ammeter drops over which the servo holds the DC
* ============================================================================
* servo_range.sp     dc sweeps of the PA current from the operating point
* ============================================================================

.include "$ROOT/spice/amrx.spice"

.param ipa_ma    = 25
.param gain_code = 1
.csparam ipa_a = {ipa_ma*1e-3}

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3}
rpa      amm_p   0  1k

xdut     vdd 0 amm_p amm_n rx_out gain_trim1 gain_trim0 0 vdd amrx
cload    rx_out  0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0

* ammeter at the corner, for sweep ends at 8 and 52 mV
op
let ramm = v(amm_p) / i(vammeter)
let ipa_low = 8m / ramm
let ipa_high = 52m / ramm
set ipa_low = $&ipa_low
set ipa_high = $&ipa_high

* both sweeps walk out from the operating point, so each point starts from the last
* A point of the sweep may take more than the default 50 iterations where the
* integrator's output moves quickly with the drop.
option itl2=500
if ramm > 0.5 and ramm < 2
  save v(amm_p) v(xdut.bq_p) v(xdut.bq_n)
  set wr_singlescale
  dc ipa $&ipa_a $ipa_low -0.1m
  let drop = v(amm_p)
  let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
  wrdata range_down.txt drop v_bq
  dc ipa $&ipa_a $ipa_high 0.1m
  let drop = v(amm_p)
  let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
  wrdata range_up.txt drop v_bq
else
  echo servo_range.sp: the ammeter reads $&ramm ohm, no records
end
.endc
.end
