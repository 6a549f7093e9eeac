Model bit errors at 0.3 mV: noise against trip distance
=======================================================

With the chain's own noise at V_bq and the slicer's trip points of the worst
of 40 mismatch seeds, the model makes no error in 10,000 bits at 0.5 mV at
any corner, but misses the 0.3 mV stretch row with 3, 1 and 14 errors at
tt, slow and fast (Model parameter fits, Table 3).

At 0.3 mV and the fast corner the chain's 39.7 dB puts the short Miller
level 7.3 mV from the mean of V_bq at the decoder's sampling instants (a
noise-free 127-bit record of the model), against 2.98 mVrms of noise from
1 kHz to 50 MHz. Seed 39, the worst seed at every corner, has trip points at
+2.83 and +0.95 mV, so its 1.9 mV offset brings the falling trip 1.9 mV
closer to the positive level than the nominal slicer's -0.925 mV does. Over
the 40 seeds at tt the slicer's offset has a standard deviation of 0.86 mV
and its hysteresis lies between 1.30 and 2.02 mV. Six tenths of the noise
power at fast lies between 2 and 10 MHz, above most of the data's spectrum,
because the biquad's f0 rises to 7.4 MHz there.

The trades were run on the model alone: the parameter file of the fast run
of ``signoff sim signoff/amrx.toml model --corner fast`` on commit f4bdaf4,
edited as listed, with the model of commit 27b6f1c, 10,000 bits at 0.3 mV and
noise seed 1. A lower f0 is modelled by moving both the biquad's f0 and the
noise generator's lowpass, which lowers the noise to 2.47 mVrms. Table 1
gives the errors.

=========================================================  ==========
Change at fast                                             Bit errors
=========================================================  ==========
none: seed 39's trips, 2.98 mVrms                          14
nominal trips, +-0.925 mV                                  3
noise density 0.8 times, 2.38 mVrms                        1
noise density 0.7 times, 2.08 mVrms                        0
f0 at 5 MHz instead of 7.4 MHz, 2.47 mVrms                 3
nominal trips and noise density 0.8 times                  0
nominal trips and f0 at 5 MHz                              0
seed 39's offset halved, trips +1.885 and +0.005 mV        3
seed 39's offset halved and noise density 0.8 times        0
=========================================================  ==========

No single change of moderate size closes the row at fast, and each of the
pairs tried does. Input devices of four times the area in the slicer would
halve its offset (seed 39's 1.9 mV to about 0.95 mV), which together with a
noise density 20 % lower at V_bq gives no error. Holding f0 near 5 MHz at
fast (the fc_trim search) with the nominal trips also gives none. A density
30 % lower alone meets the row too, but at 1 MHz the sense amplifier's
8.70 nV/rtHz (its own .noise at fast, in the model bench of commit 383c4f6)
through the sense amplifier's and biquad's gain of 90 is 0.79 uV/rtHz of
the 1.17 uV/rtHz at V_bq, 45 % of the power, so the biquad's and the servo's own noise would have to fall as
well. None of these is applied, and the row stays printed as missed with
its figure.

The servo's tap chosen by the gain code lengthened Rf2 from 4.75 to
6.25 kohm at code 01, and the servo's output noise current now reaches the
sense output through more resistance. In the clean-clone CI run of commit
b8d7817 the chain's noise at the slicer input is 3.00, 2.62 and 3.42 mVrms
at tt, slow and fast (2.63, 2.32 and 2.98 mVrms before), and the model makes
12, 4 and 48 errors at 0.3 mV and none at 0.5 mV. The trades above were not
rerun on these figures. Degenerating the servo's output mirrors, which
lowers its output noise current, comes before the trades above.
