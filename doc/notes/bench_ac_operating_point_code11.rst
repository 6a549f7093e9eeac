Operating point of the ac bench at gain code 11
===============================================

After the biquad's compaction the ac bench found no operating point at
slow, gain code 11 and 35 mA (`signoff sim signoff/amrx.toml ac --corner
slow --at gain_code=3 --at ipa_ma=15,35`, commit 99a6f25, schematic sense
amplifier, servo and slicer, extracted biquad). Newton, gmin and source
stepping failed, so the rows gain_code_11, f_lower_gain_codes and
bandwidth_gain_codes had no figure there. The point at 15 mA converged. The
same point had failed on the schematic biquad before the compaction, while
the old extracted core happened to converge, so it is the fragile Newton
path of amrx_servo_range_code11.rst rather than a fault of the layout.

A 200 us transient point from the same deck settled (tap 0.370 V, sense
output 0.541 V, 45.85 dB), so a DC solution exists. Starting the tap at
0.36 to 0.48 V, with or without the sense output at 0.54 V, gmin steps of 2
or 3, itl1 of 1000 or gmin of 1e-10, did not let Newton find it.

The ac bench is now a command, benches/ac.py, that starts its deck from the
point that benches/chain_point.sp reaches by sweeping the PA current from
25 mA at the bench's gain code, as the noise bench does
(bench_noise_operating_point_pa.rst). The point deck starts the servo's
tap at the code's ratio of the string (165/17, 55/4, 240/17 and 11 times the
drop for codes 00 to 11). With it the bench found every point of its rows at
tt, slow and fast, each with op_drift_mv below 3e-5 mV, and at slow, code 11
and 35 mA it gives 45.88 dB and 110.3 kHz.
