Model parameter fits
====================

The model bench (benches/model.py, fits in tools/fit.py) takes every
parameter of the real-number model from block decks run at the corner of the
run, through the same header and cells as the chain, so the biquad is its
extracted core. Each block sees the bias block, vcm and the input of its next
stage. The transistor chain's .ac (benches/model_chain_ac.sp, the deck of
benches/ac.sp) runs first: it gives the chain's gain at 1 MHz, and its
operating point is the nodeset of the decks that hold the servo's integrator.
No figure of the model is a constant of the bench.

1 Measurements
--------------

Table 1 gives the deck and the fit of each parameter. The point of the sense
amplifier is the tap current at which sense_out equals vcm. The servo's
integrator voltage (a2 - a1) is held there by a bench source, through the
cell's nodes a1 and a2 brought out as ports.

=====================================  ==============  ==========================================================
Parameter                              Deck            Fit
=====================================  ==============  ==========================================================
amm_r27_ohm, amm_tc1_per_k             ammeter         rsil at 25 mA at the run's temperature, 27 C and 85 C; the
                                                       coefficient gives the run's value exactly (85 C at 27 C)
sense_gain, sense_pole_hz              sense_ac        signed gain at 10 kHz of sense_out per drop, -3 dB point
sense_vos_v                            sense_ac        inverting input less amm_p at the point
sense_vout0_v                          sense_ac        intercept that makes the linear law give the point
sense_tap_ohm, sense_vout_min/max_v    sense_dc        slope at the point over 10 uA, extremes of a sweep of the
                                                       tap current from -250 to +300 uA
bq_gain, bq_f0_hz, bq_q                biquad          least squares on K/H down to half the DC gain, with the
                                                       servo (held) and slicer as loads
bq_vos_v, vcm_v                        biquad          V_bq with sense_out at vcm, vcm
bq_clip_v                              biquad          smaller of the two swings of a DC sweep of sense_out over
                                                       vcm plus and minus 0.4 V
servo_gout_s                           servo_dc        slope of the tap current against the held integrator
                                                       voltage, where it equals the sense point's current
servo_gm_s, servo_vos_v                servo_gm        slope within 20 mV of the zero of the current into a2,
                                                       swept V_bq, and minus that zero
servo_boost_v, _gm_s, _imax_a          servo_gm        current beyond gm, line through 20 % to 80 % of its largest
                                                       value within bq_clip_v on each side, the weaker side
servo_c_f                              servo_gm        admittance of the held integrator at 50 to 200 kHz
servo_itap_min_a, servo_itap_max_a     servo_limit     tap current with the integrator free, V_bq at +-0.3 V
slicer_up_v, slicer_down_v             slicer_dc       DC sweeps of V_bq up and down in 0.02 mV steps, crossing
                                                       of vdd/2, at the worst of mismatch seeds 1 to 40 (the
                                                       larger of slicer_up_v and -slicer_down_v)
slicer_delay_s                         slicer          worse edge, from the nominal slicer's trip point to vdd/2
                                                       at rx_out, for edges of -25 to +25 mV in 40 ns into 50 fF
noise_*                                chain_noise     14 section deviations fitted to the chain's .noise density
                                                       at V_bq, 1 kHz to 50 MHz (model structure, section 4)
=====================================  ==============  ==========================================================

The slicer_dc deck runs once for each seed, with the corner's header
rewritten so that every model section the kit also gives with mismatch is
swapped for that one (mos_tt for mos_tt_mismatch, res_wcs for
res_wcs_mismatch, and so on) and the seed set. At tt these are the sections of the header that signoff writes
for a mismatch sample.

The decks with the held integrator include the chain's point as a nodeset
and sweep out from it one way at a time. Without it the first point of a
sweep fell to ngspice's transient fallback at one corner or another, and a
log that shows the fallback fails the bench.

2 Figures
---------

Table 2 lists the fits from ``signoff sim signoff/amrx.toml model --corner C``
on commit 50d86a0, at the three corners. They come from schematic blocks
with the extracted biquad.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
sense_gain                  19.96       19.96       19.90
sense_pole_hz               19.2 M      13.9 M      25.1 M
sense_tap_ohm               4691        5091        4260
bq_gain                     4.621       4.681       4.540
bq_f0_hz                    6.31 M      5.31 M      7.42 M
bq_q                        0.704       0.741       0.665
bq_clip_v                   0.821       0.953       0.695
servo_gm_s                  0.967 u     0.960 u     0.993 u
servo_c_f                   15.5 p      17.0 p      14.0 p
servo_gout_s                -513 u      -474 u      -528 u
servo_vos_v                 0.51 m      0.42 m      0.43 m
servo_boost_v               0.120       0.094       0.157
servo_boost_gm_s            9.04 u      7.23 u      10.4 u
servo_boost_imax_a          4.97 u      3.41 u      5.44 u
servo_itap_min/max_a        -130/121 u  -137/114 u  -108/126 u
slicer_up_v                 2.775 m     2.725 m     2.825 m
slicer_down_v               1.075 m     1.125 m     0.975 m
slicer_delay_s              11.3 n      13.6 n      10.2 n
==========================  ==========  ==========  ==========

The worst slicer seed was seed 39 at every corner. The nominal slicer's trip
points, which set the delay, were +-0.875, +-0.825 and +-0.925 mV in the
earlier run of commit 383c4f6.

Table 3 gives the figures of the same runs. noise_out_mv is the chain's
.noise at V_bq from 1 kHz to 50 MHz (schematic blocks, extracted biquad),
noise_fit_worst the worst ratio of the fitted to the chain's density (in
V/rtHz) from 1 kHz to 30 MHz where that density is at least a tenth of its
peak, and gain_chain_db the transistor chain's gain at 1 MHz. The other rows
are the model's.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
noise_out_mv                2.630       2.322       2.976
model_noise_mv              2.629       2.322       2.976
model_noise_ratio           0.9997      1.0000      0.9998
noise_fit_worst             0.963       0.949       1.077
gain_chain_db               39.92       40.04       39.71
gain_model_db               39.50       39.66       39.28
gain_error_db               0.42        0.38        0.44
bit_errors_10k (0.3 mV)     3           1           14
bit_errors_10k_05           0           0           0
first_bit_us                2.5         2.5         2.5
==========================  ==========  ==========  ==========

At tt the model's BER sweep (2,000 bits a point, noise on, seed 1) gave 375
errors at 0.1 mV, 21 at 0.2 mV and none from 0.3 to 0.5 mV (ber_sweep.csv in
the run folder). The model bench took 284, 201 and 154 s at tt, slow and
fast (478, 359 and 298 s of CPU), one corner at a time.

3 Limits of the fit
-------------------

The model's gain at 1 MHz is 0.4 dB below the chain's at every corner. In
the tt chain, sense_out per drop is 26.82 dB at 1 MHz against 26.00 dB from
the sense deck, with or without the held servo at the tap, so the difference
comes from the closed servo loop. An .ac from the held integrator voltage to
the tap current, in the servo_gm deck of the tt run, gives 28 degrees of lag
and 6 % less magnitude at 1 MHz than at 10 kHz: the servo's output stage has
a pole near 2 MHz, and with it the loop peaks the chain's gain near 1 MHz.
The model's servo is a pure integrator, and the parameter set has no name
for that pole. The biquad's own response falls by 0.18 dB from 10 kHz to
1 MHz as vcm follows the input through the biquad's input devices, and the
model, which takes the DC gain, is that much high there.
