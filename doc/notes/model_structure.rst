Real-number model of the chain
==============================

1 Structure
-----------

The chip model (model/amrx_model.sv) holds one module a block and advances
them together at a fixed step of 1 ns in signal order: ammeter, sense
amplifier, biquad and slicer, then the servo, whose tap current reaches the
sense amplifier one step later. Every value is a real, and every name below is
a name of the parameter file, which model/amrx_model_params.sv reads and
checks. The runner (model/amrx_model_tb.sv) drives the PA current from the
benches' own rtl/miller_encoder.sv and decodes rx_out with rtl/miller_check.sv.

The blocks follow these equations, with u the input of each block.

=======  ======================================================================
Block    Equations
=======  ======================================================================
ammeter  R = amm_r27_ohm (1 + amm_tc1_per_k (temp_c - 27)), v_amm = R i_amm,
         where i_amm is the PA current less what its 1 kohm output resistance
         takes, as in benches/pa.inc
sense    u = sense_vout0_v + sense_gain (v_amm + sense_vos_v) +
         sense_tap_ohm i_tap, one pole at sense_pole_hz from u to sense_out,
         sense_out held between sense_vout_min_v and sense_vout_max_v
biquad   u = sense_out - vcm, dy/dt = w0 w, dw/dt = w0 (bq_gain u - y - w/bq_q),
         V_bq = y + bq_vos_v, w0 = 2 pi bq_f0_hz; y is held so that
         abs(V_bq) <= bq_clip_v and w to the same range
servo    v = V_bq + servo_vos_v, i_int = servo_gm_s v plus the boost
         sign(v) min(servo_boost_imax_a, servo_boost_gm_s (abs(v) -
         servo_boost_v)) where abs(v) > servo_boost_v,
         d(i_tap)/dt = servo_gout_s i_int / servo_c_f, i_tap held between
         servo_itap_min_a and servo_itap_max_a
slicer   u = V_bq plus the noise of section 4; rx_out rises slicer_delay_s
         after u rises through slicer_up_v, and falls slicer_delay_s after
         it falls through slicer_down_v
=======  ======================================================================

The model assumes no sign. The servo loop is negative feedback where the
product of servo_gout_s, servo_gm_s, sense_tap_ohm and bq_gain is negative.
The clamp on i_tap stands for the servo's anti-windup, which holds the
integrator at the edge of full scale (amrx_servo_windup_clamp.rst), so the tap
current leaves its limit as soon as the integrator current reverses. The boost
is a hard dead zone with a ceiling, as drawn in amrx_servo.

The biquad's input is taken against vcm, the bias block's mid-rail reference,
which sets how far the settled servo sits from its clamp. The parameter file
may give it as vcm_v. Without that line vcm is taken midway between
sense_vout_min_v and sense_vout_max_v, and the runner says so on stderr.

2 Operating point
-----------------

Every run starts at the DC point with the servo settled, like the transistor
benches. The integrator current is zero only at V_bq = -servo_vos_v, which
fixes sense_out and so the tap current at the run's PA current. Where that
current lies beyond the clamp, the servo starts at its limit, and the runner
says on stderr that the point is not a settled one.

3 Step and discretisation
-------------------------

The sense amplifier's pole and the biquad are discretised exactly for an
input that is linear across each step (first-order hold), the pole in closed
form and the biquad from the matrix exponential of its state matrix augmented
by the input and its slope. The PA current is piecewise linear on the 1 ns
grid, since every 20 ns edge starts at a step, so its edges are filtered
exactly. The 80 MHz ripple has 12.5 samples a period, and its linear
interpolation lowers the ripple's fundamental by 2.1 % (sinc squared of 0.08).
The servo takes one forward step at a time, against a time constant of about
1.6 us. The slicer places each crossing inside its step by linear
interpolation, so rx_out is not bound to the grid.

A 0.5 ns step would halve the ripple error, but Icarus reads every real
variable through its VPI layer and the model's CPU time is set by the number
of steps. The blocks therefore keep their coefficients and state in real
arrays, which Icarus reads several times faster. A 1,000-bit record at
0.5 mV (tests/cases/model_params.txt) took 10.6 s of CPU on one core with
noise and 5.8 s without, while other simulations loaded the machine; the
noise generator's 14 draws every 10 ns and its interpolation take the
difference.

4 Noise
-------

With +noise=1 the chain's noise at V_bq is added to the slicer's input
alone, and the servo integrates the quiet V_bq. The density that the
generator follows is that of the whole chain, servo loop and the servo's and
biquad's own sources included, so noise fed through the model's servo would
be counted twice.

The generator (model/amrx_model_noise.sv) draws one Gaussian sample for each
of 14 bandpass sections every noise_step_s (10 ns), from one $dist_normal
sequence seeded by +seed (default 1). Section N has its centre at
noise_hz_N, three a decade from 1 kHz to 21.5 MHz, a Q of noise_section_q
(1) and a peak gain of one, and its draw has a standard deviation of
noise_v_N. The sum passes a second-order lowpass (noise_lowpass_hz,
noise_lowpass_q) and a pole (noise_pole_hz), and is interpolated linearly
onto the 1 ns step. Every section is the bilinear map of its analog
prototype with the centre frequency prewarped.

For a draw of deviation s every T through a response H, the density on the
1 ns grid is 2 T s^2 abs(H)^2 times (sin(pi f T) / (10 sin(pi f 1 ns)))^4,
the second factor from the interpolation. The model bench fits the 14
deviations to the chain's .noise density at V_bq by non-negative least
squares on the relative error from 1 kHz to 30 MHz, with the lowpass at the
biquad's f0 and Q and the pole at the sense amplifier's pole, and then scales
them by one factor, so the model's power over that span equals the chain's.
Beyond 30 MHz the bilinear map's zero at 50 MHz takes the model's density
away from the chain's.

5 Runner
--------

The runner is built by ``make model`` as build/sim/amrx_model.vvp and takes
the following options.

=======================================  ====================================
Option                                   Meaning
=======================================  ====================================
+params=FILE                             parameter file, required
+bits=N +step_mv=X                       bits decoded and the data step
                                         across the ammeter, required with
                                         data
+ipa_ma=I                                PA DC level, 25 mA by default
+noise=0|1 +seed=S                       noise off (default) or on
+step_ma=D +step_a=A [+step_b=B]         the DC level rises by D at the
                                         start of bit A and falls back at B
+sine_hz=F +sine_mv=A                    no data and no ripple, a sine of A
                                         across the ammeter
+record=FILE                             t, V_bq and rx_out, at most 20,000
                                         lines
+quiet_us=U +sample_ns=S +record=FILE    no data and no ripple; the slicer
                                         input every S ns for U us, one
                                         value a line, after a 100 us lead
=======================================  ====================================

The stimulus is that of the transistor benches: a 3 us lead-in, four preamble
ones from 1 us, half bits of 250 ns and 20 ns edges, with the data step
scaled by the ammeter's resistance at temp_c. The decoder samples rx_out at
each half-bit centre plus 100 ns. A data run prints bit_errors and
bits_checked, and with steps first_bit_a_us, first_bit_b_us and first_bit_us,
the worse of the two. A sine run settles for 40 us and three periods, then
fits a sine, a cosine and a constant to V_bq over whole periods (at least
10 us and two periods) and prints gain_db from the ammeter drop to V_bq. A
quiet run prints samples and sample_ns. The model bench takes two, with and
without noise at seed 7, and prints the rms of their difference as
model_noise_mv. Sections below about 10 kHz are still building up during the
lead and a 200 us record cannot hold them, but they carry a negligible share
of the power.
