* amrx loops: Middlebrook double injection at each loop's break
* ============================================================================
* loops.sp           sense, servo and both CMFB loops in the whole chain
* ============================================================================

.include "header.spice"
.include "cells.spice"

* the supplied biquad, extracted or schematic, with its CMFB outputs broken
.include "biquad_open.inc"

.param ipa_ma = 25
.param gain_code = 1
* 0: the sense loop alone, for the gain-code rows, which read only its margin
* and the point; each further loop costs two more operating points
.param all_loops = 1
.csparam all_loops = {all_loops}

vdd      vdd      0  {vdd}
vammeter amm_n    0  0
ipa      0 amm_p     {ipa_ma*1e-3}
rpa      amm_p    0  1k

* top level, each loop brought out as driver side a_ and load side b_; the
* sense break sits at the amplifier pin, so the servo path returns through it
xammeter amm_p amm_n 0 rsil w=20u l=1.57u b=0 m=1
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xsense   vdd 0 ib_sense amm_p amm_n b_servo b_sense a_sense gain_trim1 gain_trim0 amrx_sense
xbiquad  vdd 0 ib_biquad vcm b_sense vcm bq_p bq_n 0 vdd a_cmfb1 b_cmfb1 a_cmfb2 b_cmfb2 amrx_biquad_open
xservo   vdd 0 ib_servo vcm bq_p bq_n a_servo gain_trim1 gain_trim0 amrx_servo
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out   0  50f

* gain code on the trim pins, 1 = vdd
vtrim1   gain_trim1 0  {vdd*floor(gain_code/2)}
vtrim0   gain_trim0 0  {vdd*(gain_code - 2*floor(gain_code/2))}

* 0 V breaks, injection sources idle
vz_sense b_sense a_sense dc 0 ac 0
iz_sense 0 b_sense dc 0 ac 0
vz_servo b_servo a_servo dc 0 ac 0
iz_servo 0 b_servo dc 0 ac 0
vz_cmfb1 b_cmfb1 a_cmfb1 dc 0 ac 0
iz_cmfb1 0 b_cmfb1 dc 0 ac 0
vz_cmfb2 b_cmfb2 a_cmfb2 dc 0 ac 0
iz_cmfb2 0 b_cmfb2 dc 0 ac 0

.control
set num_threads=1
* no transient fallback: a point that Newton, gmin and source stepping miss
* fails the run instead of handing on an unfinished point
optran 1 1 1 0 1n 0

op
echo "all_loops = $&all_loops"
set loops = ( sense )
if all_loops > 0
  set loops = ( sense servo cmfb1 cmfb2 )
end
foreach loop $loops
  alter vz_$loop acmag = 1
  ac dec 20 100 1g
  wrdata tv_$loop v(a_$loop) v(b_$loop)
  alter vz_$loop acmag = 0
  alter iz_$loop acmag = 1
  ac dec 20 100 1g
  wrdata ti_$loop i(vz_$loop)
  alter iz_$loop acmag = 0
end
* the point must be a DC solution: V_bq holds over a 5 us transient from it
save v(bq_p) v(bq_n)
tran 10n 5u
let v_bq = v(bq_p) - v(bq_n)
meas tran v_bq_start find v_bq at=0
meas tran v_bq_end avg v_bq from=4u to=5u
let op_drift_mv = abs(v_bq_end - v_bq_start) * 1e3
print op_drift_mv
.endc
.end
