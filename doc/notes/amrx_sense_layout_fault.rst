Planted fault of the sense layout at slow
=========================================

The planted fault of the drawn sense amplifier was the gain switch MS01
drawn with its drain on t11. Once the code 00 segments and the 10 um
switch fingers were drawn, its sense_loop run at slow (signoff run
signoff/amrx_sense.toml) stopped on a singular matrix at two nodes inside
the string, source stepping failed, and the transient fallback was still
running after 13 minutes. The run of the clean cell converges at every
corner in the same sign-off run.

The fault is now tests/faults/sense_miller_caps.patch, which draws CC1,
CC1A, CC2 and CC2A with their top plates on out. It leaves the operating
point as it is, and the sense_loop bench gives 24.59, 23.88 and 23.08 deg
at tt, slow and fast in the sign-off run.
