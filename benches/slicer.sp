* amrx slicer: trip points, hysteresis, delay and chatter of the slicer alone
* ============================================================================
* slicer.sp          slicer on the real bias, biquad-like source, 50 fF
* ============================================================================

.param rsource = 20k
.param ripple  = 2m
.csparam vth  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* the slicer has its own supply so that its current can be read alone
vdd      vdd      0  {vdd}
vslicer  vdd_s    0  {vdd}
xbias    vdd 0 vcm ib_sense ib_biquad ib_servo ib_slicer amrx_bias

* the other bias outputs into their blocks' reference diodes
xload1   ib_sense  ib_sense  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload2   ib_biquad ib_biquad 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8
xload3   ib_servo  ib_servo  0 0 sg13_lv_nmos w=4u l=2u ng=1 m=8

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Differential input vd around vcm, as sections of one record:
*   0 to 1 us       hold at -16 mV
*   1 to 17 us      ramp up to +16 mV at 2 mV/us (trip_up)
*   17 to 33 us     ramp down to -16 mV (trip_down)
*   34 to 38 us     -20 mV, step to +20 mV at 35 us, back at 37 us (delay)
*   38 to 48 us     ramp -10, +10, -10 mV at 5 mV/us with ripple (chatter)
vd       vd       0  pwl(0 -16m 1u -16m 17u 16m 33u -16m 34u -20m
+                        35u -20m 35.002u 20m 37u 20m 37.002u -20m
+                        38u -20m 39u -10m 43u 10m 47u -10m 48u -10m)
esrc_p   src_p    0  vol='v(vcm) + v(vd)/2'
esrc_n   src_n    0  vol='v(vcm) - v(vd)/2'

* biquad output: its integrating capacitors (19 cmim units a side) fed
* through a few tens of kohm
rsrc_p   src_p    node_p  {rsource}
rsrc_n   src_n    node_n  {rsource}
xcbq_p   node_p   0  cap_cmim w=7e-6 l=7e-6 m=19
xcbq_n   node_n   0  cap_cmim w=7e-6 l=7e-6 m=19

* The 80 MHz ripple is given at the slicer's pins, so it is added there and
* not behind the source impedance, which would filter it away.
vgate    gate     0  pwl(0 0 38u 0 38.001u 1)
bripple_p pin_p   node_p  v='v(gate) * {ripple}/2 * sin(2*pi*80e6*time)'
bripple_n pin_n   node_n  v='-v(gate) * {ripple}/2 * sin(2*pi*80e6*time)'

* ----------------------------------------------------------------------------
* Slicer
* ----------------------------------------------------------------------------

xdut     vdd_s 0 ib_slicer pin_p pin_n out amrx_slicer
cload    out      0  50f

.control
set num_threads=1

save v(out) v(pin_p) v(pin_n) v(vcm) i(vslicer)
tran 0.5n 48u 0 1n
let vin = v(pin_p) - v(pin_n)

* trip points on the slow ramps; the ramps span 16 mV, so that no seed can
* leave a trip point outside them
meas tran up   find vin when v(out)=$&vth rise=1 from=1u  to=17u
meas tran down find vin when v(out)=$&vth fall=1 from=17u to=33u

* delay from the input's zero crossing to the output's half swing
meas tran delay_rise trig vin val=0 rise=1 from=34u targ v(out) val=$&vth rise=1 from=34u
meas tran delay_fall trig vin val=0 fall=1 from=36u targ v(out) val=$&vth fall=1 from=36u

* supply current with the output held low, before the first trip
meas tran idd avg i(vslicer) from=0.5u to=1u

* output edges on the clean ramps and on the ramps with ripple
let high = v(out) gt $&vth
let count = length(high)
let step = high[1,count-1] - high[0,count-2]
let edges = abs(step)
let later = time[1,count-1]
let edges_ramp = mean(edges * (later lt 33u)) * (count - 1)
let edges_ripple = mean(edges * (later gt 38u)) * (count - 1)

let trip_up_mv = up * 1e3
let trip_down_mv = down * 1e3
let hysteresis_mv = (up - down) * 1e3
let offset_mv = (up + down) / 2 * 1e3
let trip_mv = (abs(up) + abs(down) + abs(abs(up) - abs(down))) / 2 * 1e3
let delay_ns = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2 * 1e9
let idd_ua = -idd * 1e6
print trip_up_mv trip_down_mv hysteresis_mv offset_mv trip_mv
print delay_ns idd_ua edges_ramp edges_ripple
.endc
.end
