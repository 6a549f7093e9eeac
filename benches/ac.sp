* amrx ac: ammeter drop to slicer input
* ============================================================================
* ac.sp              passband gain, corners and 80 MHz attenuation
* ============================================================================

.include "$ROOT/benches/chain.inc"

.param ipa_ma    = 25
.param gain_code = 1

vdd      vdd     0  {vdd}
vammeter amm_n   0  0
ipa      0 amm_p    dc {ipa_ma*1e-3} ac 1m
rpa      amm_p   0  1k

* top level with its gain pins brought out
xdut     vdd 0 amm_p amm_n rx_out bq_p bq_n bq_p ib_sense ib_sense gain_trim1 gain_trim0 amrx_probed
cload    rx_out  0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

.control
set num_threads=1

* where Newton fails, a 300 us transient with a 20 us supply ramp lets the
* servo settle
optran 1 1 1 100n 300u 20u
op
ac dec 40 1k 200meg
let h = (v(bq_p) - v(bq_n)) / (v(amm_p) - v(amm_n))
meas ac gain_db find vdb(h) at=1meg
meas ac gain_80m_db find vdb(h) at=80meg
let corner_db = gain_db - 3
meas ac f_lower when vdb(h)=$&corner_db rise=1
meas ac f_upper when vdb(h)=$&corner_db fall=1
let f_lower_khz = f_lower / 1e3
let f_upper_mhz = f_upper / 1e6
let atten_80m_db = gain_db - gain_80m_db
print gain_db f_lower_khz f_upper_mhz atten_80m_db
.endc
.end
