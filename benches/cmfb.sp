* amrx cmfb: both CMFB loops of the biquad alone, Middlebrook double injection
* ============================================================================
* cmfb.sp            biquad alone with its bias, drive and loads
* ============================================================================

.include "biquad_open.inc"
.include "$ROOT/build/netlist/amrx_bias.spice"
.include "$ROOT/build/netlist/amrx_servo.spice"
.include "$ROOT/build/netlist/amrx_slicer.spice"

vdd      vdd       0  {vdd}

* bias block as in the chain; the sense amplifier's bias input is its diode
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xmsense  ib_sense ib_sense 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* drive: the sense amplifier's closed-loop output, about 0.5 kohm at vcm
xrdrive  vcm inp 0 rppd w=2e-6 l=3.8e-6 m=1 b=0

* the biquad, each CMFB output brought out as driver side a_ and load side b_
xbiquad  vdd 0 ib_biquad vcm inp vcm bq_p bq_n 0 vdd
+        a_cmfb1 b_cmfb1 a_cmfb2 b_cmfb2 amrx_biquad_open

* loads: servo and slicer inputs; the servo output works into 4.75 kohm to vss
xservo   vdd 0 ib_servo vcm bq_p bq_n tap 0 vdd amrx_servo
xrtap    tap 0 0 rppd w=1e-6 l=18.2e-6 m=1 b=0
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out    0  50f

* 0 V breaks, injection sources idle
vz_cmfb1 b_cmfb1 a_cmfb1 dc 0 ac 0
iz_cmfb1 0 b_cmfb1 dc 0 ac 0
vz_cmfb2 b_cmfb2 a_cmfb2 dc 0 ac 0
iz_cmfb2 0 b_cmfb2 dc 0 ac 0

.control
set num_threads=1
op
foreach loop cmfb1 cmfb2
  alter vz_$loop acmag = 1
  ac dec 20 100 1g
  wrdata tv_$loop v(a_$loop) v(b_$loop)
  alter vz_$loop acmag = 0
  alter iz_$loop acmag = 1
  ac dec 20 100 1g
  wrdata ti_$loop i(vz_$loop)
  alter iz_$loop acmag = 0
end
.endc
.end
