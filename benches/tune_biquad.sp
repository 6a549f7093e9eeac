* amrx tune: biquad alone, f0 at one fc_trim code
* ============================================================================
* tune_biquad.sp     biquad f0 with its drive and loads
* ============================================================================

.include "header.spice"
.include "cells.spice"
.include "code.inc"

vdd      vdd      0  {vdd}

* bias block as in the chain; the sense amplifier's bias input is its diode
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias
xmsense  ib_sense ib_sense 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* drive: the sense amplifier's closed-loop output, about 0.5 kohm at vcm
vin      source   vcm  dc 0 ac 1
xrdrive  source   inp  0 rppd w=2e-6 l=3.8e-6 m=1 b=0

xbiquad  vdd 0 ib_biquad vcm inp vcm bq_p bq_n fc_trim1 fc_trim0 amrx_biquad

* loads: servo and slicer inputs; the servo output works into 4.75 kohm to vss
xservo   vdd 0 ib_servo vcm bq_p bq_n tap 0 vdd amrx_servo
xrtap    tap      0  0 rppd w=1e-6 l=18.2e-6 m=1 b=0
xslicer  vdd 0 ib_slicer bq_p bq_n rx_out amrx_slicer
cload    rx_out   0  50f

* fc code on the trim pins, 1 = vdd
vtrim1   fc_trim1 0  {vdd*floor(fc_code/2)}
vtrim0   fc_trim0 0  {vdd*(fc_code - 2*floor(fc_code/2))}

.control
set num_threads=1

* f0 is the frequency where the lowpass from the biquad's input pins to its
* output lags its own low-frequency phase by 90 degrees
op
ac dec 100 1k 100meg
let h = (v(bq_p) - v(bq_n)) / (v(inp) - v(vcm))
let phase = 180 / pi * cph(h)
meas ac phase_low find phase at=1k
let phase_f0 = phase_low - 90
meas ac f0 when phase=$&phase_f0 cross=1
let f0_mhz = f0 / 1e6
let gain_db = db(mag(h[0]))
print f0_mhz gain_db
.endc
.end
