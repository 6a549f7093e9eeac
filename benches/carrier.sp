* amrx carrier: PA off, then carrier on at 25 mA, data running
* ============================================================================
* carrier.sp         recovery from carrier-on with the servo at its limit
* ============================================================================

.include "$ROOT/spice/amrx.spice"
.include "$ROOT/benches/pa.inc"
.include "$ROOT/build/stim/carrier.inc"

.param ipa_ma  = 25
.param step_mv = 0.5
.csparam step_mv = {step_mv}
.csparam ipa_ma  = {ipa_ma}

vdd      vdd     0  {vdd}
vammeter amm_n   0  0

* carrier on at the start of bit 0
vlevel   level   0  pwl(0 0 3u 0 3.02u {ipa_ma})
vripple  ripple  0  pwl(0 0 3u 0 3.02u 1)
vscale   scale   0  0.5m
xpa      amm_p 0 level pattern scale ripple pa

* trims at the default codes, 01 and 01
xdut     vdd 0 amm_p amm_n rx_out 0 vdd 0 vdd amrx

* the ammeter carries no current before carrier-on, so a replica of it is read
xreplica replica 0 0 rsil w=20u l=1.57u b=0 m=1
ireplica 0 replica  {ipa_ma*1e-3}
cload    rx_out  0  50f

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
let ramm = v(replica) / (ipa_ma * 1e-3)
let step_a = step_mv * 1e-3 / ramm

* no record, so no figure, where the ammeter reads wrong
if ramm > 0.5 and ramm < 2
  set ammeter_ok
end
alter vscale dc = step_a
let step_applied_mv = step_a * ramm * 1e3
print ramm step_applied_mv

save v(rx_out) v(xdut.bq_p) v(xdut.bq_n)
* 2 ns steps at reltol 1e-3 once the point is found: on 12 us of the ber
* record this moved V_bq at the sampling instants by at most 0.8 mV against
* 0.5 ns at 1e-4, and ran 3.4 times faster
option reltol=1e-3
tran 0.5n 28.2u 0 2n
let v_bq = v(xdut.bq_p) - v(xdut.bq_n)
meas tran v_bq_start find v_bq at=0
meas tran v_bq_end avg v_bq from=1u to=1.2u
let op_drift_mv = abs(v_bq_end - v_bq_start) * 1e3
print op_drift_mv
if $?ammeter_ok
  wrdata rx_out.txt v(rx_out)
end
.endc
.end
