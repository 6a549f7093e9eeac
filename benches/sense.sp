* amrx sense: sense amplifier with its loads, servo replaced by a current sink
* ============================================================================
* sense.sp           loop gain at 1 kHz and tap-to-output transresistance
* ============================================================================

.include "$ROOT/benches/pa.inc"

.param ipa_ma = 25
.param itap   = 21u

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap b_sense a_sense amrx_sense
xbiquad  vdd 0 ib_biquad vcm b_sense vcm bq_p bq_n 0 vdd amrx_biquad
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out   0  50f

* servo current replaced by a sink, loop broken between output and string
itap     tap      0  {itap}
vz_sense b_sense a_sense dc 0 ac 0
iz_sense 0 b_sense dc 0 ac 0

.control
set num_threads=1

* transresistance: current sunk from the tap raises the output
op
let out_0 = v(a_sense)
alter itap dc = 31u
op
let rtap_kohm = (v(a_sense) - op1.out_0) / 10u / 1e3
print rtap_kohm
alter itap dc = 21u

foreach loop sense
  alter vz_$loop acmag = 1
  ac dec 20 1k 1g
  wrdata tv_$loop v(a_$loop) v(b_$loop)
  alter vz_$loop acmag = 0
  alter iz_$loop acmag = 1
  ac dec 20 1k 1g
  wrdata ti_$loop i(vz_$loop)
  alter iz_$loop acmag = 0
end
.endc
.end
