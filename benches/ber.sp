* amrx ber: one PRBS-7 Miller sequence at 0.5 mV with the 80 MHz ripple
* ============================================================================
* ber.sp             bit errors and supply current, 127 bits
* ============================================================================

.include "$ROOT/spice/amrx.spice"
.include "$ROOT/benches/pa.inc"
.include "$ROOT/build/stim/ber.inc"

.param ipa_ma    = 25
.param gain_code = 1
.param step_mv   = 0.5
.csparam step_mv = {step_mv}

* supply and Kelvin return
vdd      vdd     0  {vdd}
vammeter amm_n   0  0

* PA at DC with ripple and data
vlevel   level   0  {ipa_ma}
vripple  ripple  0  1
vscale   scale   0  0.5m
xpa      amm_p 0 level pattern scale ripple pa

* fc trim at the default code 01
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
* 1 Tohm from every node to ground: without it the string nodes of the
* merged sense amplifier made the matrix singular in some points
* (doc/notes/amrx_sense_merged_extraction.rst); 1 pA at 1 V is far below
* every bias current
option rshunt=1e12

* data step scaled to the ammeter at this corner
op
let ramm = v(amm_p) / i(vammeter)
let step_a = step_mv * 1e-3 / ramm

* no record, so no figure, where the ammeter reads wrong
if ramm > 0.5 and ramm < 2
  set ammeter_ok
end
alter vscale dc = step_a
let step_applied_mv = step_a * ramm * 1e3
print ramm step_applied_mv

save v(rx_out) i(vdd) v(xdut.bq_p) v(xdut.bq_n)
* 2 ns steps at reltol 1e-3 once the point is found: on 12 us of the ber
* record this moved V_bq at the sampling instants by at most 0.8 mV against
* 0.5 ns at 1e-4, and ran 3.4 times faster
option reltol=1e-3
tran 0.5n 66.8u 0 2n
let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
meas tran v_bq_start find v_bq at=0
meas tran v_bq_end avg v_bq from=1u to=1.2u
let op_drift_mv = abs(v_bq_end - v_bq_start) * 1e3
print op_drift_mv
meas tran idd_avg avg i(vdd) from=3u to=66.5u
let idd_ma = -idd_avg * 1e3
print idd_ma
if $?ammeter_ok
  wrdata rx_out.txt v(rx_out)
end
.endc
.end
