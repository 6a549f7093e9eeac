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

save v(out) v(pin_p) v(pin_n) i(vslicer)
* a 10 ns step limit, with the error control resolving the edges and the
* ripple: against 2 ns the trips at tt moved by at most 0.007 mV, the delay
* by less than 0.01 ns, and the edge counts and current not at all, in less
* than half the time
tran 0.5n 48u 0 10n

* No meas below: a failed meas keeps its old value, and every figure here
* feeds another. Each figure is an integral over a window of the record
* instead, so a slicer that never switches still gives a figure, one that
* fails its row.
let vin = v(pin_p) - v(pin_n)
let high = v(out) / (2 * vth)
let count = length(time)
let start = time[0,count-2]
let dt = time[1,count-1] - start
let vin_mid = (vin[0,count-2] + vin[1,count-1]) / 2
let high_mid = (high[0,count-2] + high[1,count-1]) / 2
let first = vin[0,count-2]
let second = vin[1,count-1]
let positive = ((first + abs(first) + second + abs(second)) / 2 + 0.5e-15) / (abs(first) + abs(second) + 1e-15)

* trip points on the slow ramps (2 mV/us over +-16 mV): the window's mean
* input is its mid-ramp value, and the output's high time places the trip
let window = (start ge 1u) * (start lt 17u)
let span = mean(dt * window) * (count - 1)
let mean_in = mean(vin_mid * dt * window) * (count - 1) / span
let time_high = mean(high_mid * dt * window) * (count - 1)
let up = mean_in + 2e3 * (span / 2 - time_high)
let window = (start ge 17u) * (start lt 33u)
let span = mean(dt * window) * (count - 1)
let mean_in = mean(vin_mid * dt * window) * (count - 1) / span
let time_low = mean((1 - high_mid) * dt * window) * (count - 1)
let down = mean_in - 2e3 * (span / 2 - time_low)

* delay from the input's zero crossing to the output's half swing, as the
* input's time past zero less the output's time past half swing
let window = (start ge 35u) * (start lt 37u)
let delay_rise = mean((positive - high_mid) * dt * window) * (count - 1)
let window = (start ge 37u) * (start lt 38u)
let delay_fall = mean((high_mid - positive) * dt * window) * (count - 1)

* supply current with the output held low, before the first trip
let window = (start ge 0.5u) * (start lt 1u)
let span = mean(dt * window) * (count - 1)
let idd = mean(i(vslicer)[0,count-2] * dt * window) * (count - 1) / span

* output edges on the clean ramps and on the ramps with ripple
let level = high gt 0.5
let edges = abs(level[1,count-1] - level[0,count-2])
let edges_ramp = mean(edges * (start lt 33u)) * (count - 1)
let edges_ripple = mean(edges * (start ge 38u)) * (count - 1)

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
