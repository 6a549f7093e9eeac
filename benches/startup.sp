* amrx startup: supply ramp with the PA at DC, bias current of the sense amplifier
* ============================================================================
* startup.sp         bias settling after a supply ramp of ramp_us
* ============================================================================

.include "$ROOT/benches/chain.inc"

.param ipa_ma  = 25
.param ramp_us = 1
.csparam ramp_us = {ramp_us}

vdd      vdd      0  pwl(0 0 {ramp_us*1e-6} {vdd})
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

* probe in the sense amplifier's reference current
xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n bq_p ib_bias ib_sense 0 vdd 0 vdd amrx_probed
vbias    ib_bias  ib_sense  0
cload    rx_out   0  50f

.control
set num_threads=1
save i(vbias)
let stop = (ramp_us + 50) * 1e-6
* KLU with a 20 ns step limit. At 100 ns the slow corner with a 1 us ramp
* stopped on a too small time step at 7.3 us, while the servo's integrator
* swung through its start-up.
option klu
tran 10n $&stop 0 20n
wrdata bias.txt i(vbias)
.endc
.end
