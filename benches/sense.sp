* amrx sense: sense amplifier with its loads, servo replaced by a current sink
* ============================================================================
* sense.sp           loop gain at 1 kHz and tap-to-output transresistance
* ============================================================================

.include "$ROOT/benches/pa.inc"

.param ipa_ma    = 25
.param gain_code = 1

* gain of each code, 80 string units over the units below the selected node
.param sense_gain = {gain_code == 0 ? 80*3/17 : gain_code == 1 ? 20 : gain_code == 2 ? 80*6/17 : 40}

* string units from the code's tap to the output
.param rf2_units = {gain_code < 2 ? 25 : gain_code == 2 ? 40 : 58}

* tap current that puts the output near 0.6 V at 1 ohm, 16 uA at code 01
.param itap = {(0.6 - sense_gain*ipa_ma*1e-3)/(rf2_units*250)}
.csparam itap_dc = {itap}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n tap b_sense a_sense gain_trim1 gain_trim0 amrx_sense
xbiquad  vdd 0 ib_biquad vcm b_sense vcm bq_p bq_n 0 vdd amrx_biquad
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out   0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

* servo current replaced by a fixed current, loop broken between output and string
itap     tap      0  {itap}
vz_sense b_sense a_sense dc 0 ac 0
iz_sense 0 b_sense dc 0 ac 0

.control
set num_threads=1

* transresistance: current sunk from the tap raises the output
op
let out_0 = v(a_sense)
let itap_1 = itap_dc + 10u
alter itap dc = $&itap_1
op
let rtap_kohm = (v(a_sense) - op1.out_0) / 10u / 1e3
print rtap_kohm
alter itap dc = $&itap_dc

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
